B${inst}_pull ${inst}_pad 0 i=v(${inst}_g0)*v(${inst}_pad)+v(${inst}_g1)*(v(${inst}_pad)-${iovdd})
