# Slew of the three-state pads at their largest load and slowest input, which the
# disable arcs must not set, and the max_slew check on the bidirectional pad.
read_liberty $::env(LIBERTY)
read_verilog [file dirname [info script]]/disable_slew.v
link_design disable_slew
set_load 10.0 [get_ports {tri_pad bidir_pad}]
set_input_transition 2.5 [get_ports {data enable}]
report_net -digits 4 tri_pad
report_net -digits 4 bidir_pad
report_slews -digits 4 three_state/pad
report_slews -digits 4 bidirectional/pad
report_check_types -max_slew -verbose -net bidir_pad -digits 4
exit
