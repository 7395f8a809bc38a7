# The ring read with our library and its SDF, as an integrator would read them, with the
# arcs left unannotated and the pins that the netlist ties to a logic constant.
source [file join [file dirname [info script]] ring.tcl]
read_sdf $::env(SDF)
report_annotated_delay -cell -report_unannotated
foreach pin [get_pins -hierarchical *] {
    set value [sta::pin_sim_logic_value $pin]
    if {$value ne "X"} { puts "ilpc-logic [get_full_name $pin] $value" }
}
puts "ilpc-end"
