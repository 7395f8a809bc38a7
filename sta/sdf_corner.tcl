# One corner of the ring for the SDF writer: the load and input slew that OpenSTA finds
# for each pad arc, the logic value at which it holds the arc's start pin (0 or 1 where the
# netlist ties it, else X), and its own SDF of the ring at that corner.
source [file join [file dirname [info script]] ring.tcl]

foreach arc $::env(ARCS) {
    lassign [split $arc ,] from to
    puts "ilpc-logic $from [sta::pin_sim_logic_value [get_pins $from]]"
    puts "ilpc-arc $from $to"
    report_dcalc -from $from -to $to -digits 6
}

write_sdf -digits 6 $::env(SDF)
puts "ilpc-end"
