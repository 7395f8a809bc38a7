# OpenSTA's own SDF of a ring at one corner, the second method of check-views.
source [file join [file dirname [info script]] ring.tcl]
write_sdf -digits 6 $::env(SDF)
# the pins that the netlist ties to a logic constant
foreach pin [get_pins -hierarchical *] {
    set value [sta::pin_sim_logic_value $pin]
    if {$value ne "X"} { puts "ilpc-logic [get_full_name $pin] $value" }
}
puts "check-views-sdf-written"
