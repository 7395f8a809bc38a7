# OpenSTA's own SDF of a ring at one corner, the second method of check-views.
# the flops' reset to Q arcs are timed and written, where OpenSTA leaves them out and
# writes them as zero by default
set sta_preset_clear_arcs_enabled 1
read_liberty $::env(STDCELL)
read_liberty $::env(LIBERTY)
read_verilog $::env(DESIGN)
link_design $::env(TOP)
read_sdc $::env(SDC)
write_sdf -digits 6 $::env(SDF)
puts "check-views-sdf-written"
