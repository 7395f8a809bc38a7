V${inst}_c2p ${inst}_c2p 0 PULSE(0 ${vdd} 0.1n 0.1n 0.1n 10n 1u)
C${inst}_load ${inst}_pad 0 1p
