# The ring at one corner: the kit's standard cells beside our library, the netlist and its
# constraints. The flops' reset to Q arcs are timed and written, where OpenSTA leaves
# them out and writes them as zero by default.
set sta_preset_clear_arcs_enabled 1
read_liberty $::env(STDCELL)
read_liberty $::env(LIBERTY)
read_verilog $::env(DESIGN)
link_design $::env(TOP)
read_sdc $::env(SDC)
