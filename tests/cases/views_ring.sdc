# Test case of check-views: the constraints of rings/ring.sdc on the cut-down ring.
create_clock -name clk -period 20 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_transition 0.1 [get_ports {clk reset_b data}]
set_input_delay 0 -clock clk [get_ports {reset_b data}]
set_output_delay 0 -clock clk [get_ports {pad_tri pad_bidir}]

set_load 1.0 [get_ports pad_bidir]
set_load 2.0 [get_ports pad_tri]
