* ${pad}: ${arcs}
V${inst}_vdd ${inst}_vdd 0 ${vdd}
V${inst}_vss ${inst}_vss 0 0
V${inst}_iovdd ${inst}_iovdd 0 ${iovdd}
V${inst}_iovss ${inst}_iovss 0 0
X${inst} ${ports} ${pad}
