read_liberty $::env(VIEWS_LIBERTY)
read_verilog $::env(VIEWS_NETLIST)
link_design $::env(VIEWS_TOP)
source [file join [file dirname [info script]] constraints.tcl]
if {$::env(VIEWS_SDF_READ) != ""} {
    read_sdf $::env(VIEWS_SDF_READ)
}

# each case is an input edge, an output edge and the side inputs' values, held by case analysis
set from [get_ports $::env(VIEWS_FROM)]
set to [get_ports $::env(VIEWS_TO)]
foreach case $::env(VIEWS_CASES) {
    set sides [lrange $case 2 end]
    foreach {port value} $sides {
        set_case_analysis $value [get_ports $port]
    }
    puts "views: case [join $case]"
    report_checks -[lindex $case 0]_from $from -[lindex $case 1]_to $to -fields {slew cap input_pins} -digits 6
    foreach {port value} $sides {
        unset_case_analysis [get_ports $port]
    }
}

if {$::env(VIEWS_SDF_WRITE) != ""} {
    write_sdf -include_typ -digits 6 -no_timestamp $::env(VIEWS_SDF_WRITE)
}
puts "views: done"
