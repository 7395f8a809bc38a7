# The ring read with our library and its SDF, as an integrator would read them.
# the flops' reset to Q arcs are timed and written, where OpenSTA leaves them out and
# writes them as zero by default
set sta_preset_clear_arcs_enabled 1
read_liberty $::env(STDCELL)
read_liberty $::env(LIBERTY)
read_verilog $::env(DESIGN)
link_design $::env(TOP)
read_sdc $::env(SDC)
read_sdf $::env(SDF)
report_annotated_delay -cell
puts "ilpc-end"
