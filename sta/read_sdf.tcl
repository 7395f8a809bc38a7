# The ring read with our library and its SDF, as an integrator would read them.
source [file join [file dirname [info script]] ring.tcl]
read_sdf $::env(SDF)
report_annotated_delay -cell
puts "ilpc-end"
