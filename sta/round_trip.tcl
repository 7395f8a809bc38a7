# Delay and slew of one library's cells at each line of LOOKUPS: instance, arc pins, their
# ports, input transition and load.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design round_trip

set lookups [open $::env(LOOKUPS)]
while {[gets $lookups line] >= 0} {
  lassign $line instance from to input output slew load
  set_input_transition $slew [get_ports $input]
  set_load $load [get_ports $output]
  puts "ilpc-lookup $instance $from $to $slew $load"
  report_dcalc -from $instance/$from -to $instance/$to -digits 12
}
close $lookups
puts "ilpc-end"
exit
