# One corner of the ring for the SDF writer: the load and input slew that OpenSTA finds
# for each pad arc, and its own SDF of the ring at that corner.
source [file join [file dirname [info script]] ring.tcl]

foreach arc $::env(ARCS) {
    lassign [split $arc ,] from to
    puts "ilpc-arc $from $to"
    report_dcalc -from $from -to $to -digits 6
}

write_sdf -digits 6 $::env(SDF)
puts "ilpc-end"
