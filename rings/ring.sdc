# Board loads on the pad nets and slews at the core's ports.
create_clock -name clk -period 20 [get_ports clk]
# the clock stays ideal, so its slew at the flops is given here, equal to the port's
set_clock_transition 0.1 [get_clocks clk]
set_input_transition 0.1 [get_ports {clk reset_b data}]
# the board's driver on the bidirectional pad, while the pad itself is off
set_input_transition 0.5 [get_ports pad_bidir]
set_input_delay 0 -clock clk [get_ports {reset_b data}]
set_output_delay 0 -clock clk [get_ports {pad_out16 pad_out30 pad_tri pad_bidir}]

# the loop-back's board net between Out4mA and IOPadIn
set_load 1.0 [get_nets board]
# Out4mA's last load index is 10 pF, of which IOPadIn's pad pin takes up to 0.116 pF
set_load 9.8 [get_nets board_heavy]
set_load 1.0 [get_ports pad_bidir]
set_load 3.0 [get_ports pad_out16]
set_load 4.0 [get_ports pad_out30]
set_load 2.0 [get_ports pad_tri]
