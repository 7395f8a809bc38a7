# One corner of the ring for the SDF writer: the load and input slew that OpenSTA finds
# for each pad arc, and its own SDF of the ring at that corner.
# the flops' reset to Q arcs are timed and written, where OpenSTA leaves them out and
# writes them as zero by default
set sta_preset_clear_arcs_enabled 1
read_liberty $::env(STDCELL)
read_liberty $::env(LIBERTY)
read_verilog $::env(DESIGN)
link_design $::env(TOP)
read_sdc $::env(SDC)

foreach arc $::env(ARCS) {
    lassign [split $arc ,] from to
    puts "ilpc-arc $from $to"
    report_dcalc -from $from -to $to -digits 6
}

write_sdf -digits 6 $::env(SDF)
puts "ilpc-end"
