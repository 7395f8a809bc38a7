B${inst}_drive ${inst}_pad ${inst}_sense i=v(${inst}_gd)*(v(${inst}_pad)-v(${inst}_ramp))
V${inst}_sense ${inst}_sense 0 0
