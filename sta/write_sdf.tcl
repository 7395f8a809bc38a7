# OpenSTA's own SDF of a ring at one corner, the second method of check-views.
source [file join [file dirname [info script]] ring.tcl]
write_sdf -digits 6 $::env(SDF)
puts "check-views-sdf-written"
