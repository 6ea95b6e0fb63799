read_liberty $::env(VIEWS_LIBERTY)
read_verilog $::env(VIEWS_NETLIST)
link_design $::env(VIEWS_TOP)
source [file join [file dirname [info script]] constraints.tcl]
source [file join [file dirname [info script]] arrivals.tcl]
source [file join [file dirname [info script]] delays.tcl]

# the hand-checked instance, for each edge of its output
set instance $::env(VIEWS_INSTANCE)
if {$instance != ""} {
    set output $::env(VIEWS_OUTPUT_PIN)
    puts "views: report rise"
    report_checks -rise_through [get_pins $instance/$output] -fields {slew cap input_pins} -digits 6
    puts "views: report fall"
    report_checks -fall_through [get_pins $instance/$output] -fields {slew cap input_pins} -digits 6
}

puts "views: worst path"
report_checks -fields {slew cap} -digits 6
views_arrivals
views_delays

# icarus reads the typical slot, which write_sdf leaves empty unless asked
write_sdf -include_typ -digits 6 -no_timestamp $::env(VIEWS_SDF)
puts "views: written"
