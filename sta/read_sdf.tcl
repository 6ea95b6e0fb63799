read_liberty $::env(VIEWS_LIBERTY)
read_verilog $::env(VIEWS_NETLIST)
link_design $::env(VIEWS_TOP)
source [file join [file dirname [info script]] constraints.tcl]
read_sdf $::env(VIEWS_SDF)

puts "views: annotation"
report_annotated_delay -report_unannotated
puts "views: worst path"
report_checks -fields {slew cap} -digits 6
puts "views: read"
