* kit: ${kit_version}
* simulator: ${ngspice_version}
* netlist: ${netlist_name} sha256:${netlist_sha256}
.lib cornerMOSlv.lib ${mos}
.lib cornerMOShv.lib ${mos}
.lib cornerDIO.lib ${dio}
.lib cornerRES.lib ${res}
.lib cornerCAP.lib ${cap}
.include ${netlist_name}
.options ${options}
