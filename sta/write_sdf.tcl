# OpenSTA's own SDF of a ring at one corner, the second method of check-views.
read_liberty $::env(STDCELL)
read_liberty $::env(LIBERTY)
read_verilog $::env(DESIGN)
link_design $::env(TOP)
read_sdc $::env(SDC)
write_sdf -digits 6 $::env(SDF)
puts "check-views-sdf-written"
