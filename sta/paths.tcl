read_liberty $::env(PATHS_LIBERTY)
read_verilog $::env(PATHS_NETLIST)
link_design $::env(PATHS_TOP)
source $::env(PATHS_CONSTRAINTS)

# the logic value of every pin of the chain, as case analysis leaves it
foreach instance $::env(PATHS_INSTANCES) {
    puts "paths: constants $instance"
    report_constant [get_cells $instance]
}

# each stage output is passed on its own edge, because OpenSTA times a three-state enable to both edges of the
# output whatever the data input holds
set through {}
foreach {edge pin} $::env(PATHS_THROUGH) {
    lappend through -${edge}_through [get_pins $pin]
}
puts "paths: report"
report_checks -unconstrained -$::env(PATHS_EDGE)_from [get_ports $::env(PATHS_INPUT)] {*}$through \
    -to [get_ports $::env(PATHS_OUTPUT)] -fields {slew cap input_pins} -digits 6
puts "paths: end"
