# Load that OpenSTA sees on a bidirectional pad's net at a board load of 1 pF,
# and the c2p to pad delay it computes there.
read_liberty $::env(LIBERTY)
read_verilog [file dirname [info script]]/pad_load.v
link_design pad_load
set_load 1.0 [get_ports pad]
set_input_transition 0.1 [get_ports {data enable}]
report_net -digits 4 pad
report_dcalc -from bidirectional/c2p -to bidirectional/pad -digits 4
exit
