read_liberty $::env(VIEWS_LIBERTY)
read_verilog $::env(VIEWS_NETLIST)
link_design $::env(VIEWS_TOP)
source [file join [file dirname [info script]] constraints.tcl]
source [file join [file dirname [info script]] arrivals.tcl]
source [file join [file dirname [info script]] delays.tcl]
read_sdf $::env(VIEWS_SDF)

# the sdf written for icarus has no interconnects, so only its cell arcs are counted
puts "views: annotation"
if {$::env(VIEWS_ANNOTATED) == "cell"} {
    report_annotated_delay -cell -report_unannotated
} else {
    report_annotated_delay -report_unannotated
}
puts "views: worst path"
report_checks -fields {slew cap} -digits 6
views_arrivals
views_delays
puts "views: read"
