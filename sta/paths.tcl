# Timed paths of a pad ring, one report per path and endpoint edge. ilpadcorner.checks.paths
# sets the environment and writes the list of paths, one a line:
#   name edge launch_pin through_pin through_edge endpoint
# the flops' reset to Q arcs are timed and written, where OpenSTA leaves them out and
# writes them as zero by default
set sta_preset_clear_arcs_enabled 1
foreach library $::env(LIBERTIES) {
  read_liberty $library
}
read_verilog $::env(DESIGN)
link_design $::env(TOP)
read_sdc $::env(CONSTRAINTS)
# an instance that the SDF misses would keep its Liberty delays, so the count is checked;
# an arc may stay unannotated only where the netlist ties its start pin to a constant
if {$::env(SDF) ne ""} {
  read_sdf $::env(SDF)
  report_annotated_delay -cell -report_unannotated
  foreach pin [get_pins -hierarchical *] {
    set value [sta::pin_sim_logic_value $pin]
    if {$value ne "X"} { puts "ilpc-logic [get_full_name $pin] $value" }
  }
}

set paths [open $::env(PATHS)]
while {[gets $paths line] >= 0} {
  if {[llength $line] != 6} {
    puts "Error: cannot read path line {$line}"
    exit 1
  }
  lassign $line name edge launch through through_edge endpoint
  puts "ilpc-path $name $edge"
  report_checks -path_delay $::env(PATH_DELAY) -from $launch -${through_edge}_through $through \
    -${edge}_to $endpoint -fields {slew} -digits 4
  puts "ilpc-path-end $name $edge"
}
close $paths
exit
