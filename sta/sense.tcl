read_liberty $::env(VIEWS_LIBERTY)
read_verilog $::env(VIEWS_NETLIST)
link_design $::env(VIEWS_TOP)
source [file join [file dirname [info script]] constraints.tcl]
if {$::env(VIEWS_SDF_READ) != ""} {
    read_sdf $::env(VIEWS_SDF_READ)
}

# every edge of the input to every edge of the output
set from [get_ports $::env(VIEWS_FROM)]
set to [get_ports $::env(VIEWS_TO)]
foreach input {rise fall} {
    foreach output {rise fall} {
        puts "views: $input to $output"
        report_checks -${input}_from $from -${output}_to $to -fields {slew cap input_pins} -digits 6
    }
}

if {$::env(VIEWS_SDF_WRITE) != ""} {
    write_sdf -include_typ -digits 6 -no_timestamp $::env(VIEWS_SDF_WRITE)
}
puts "views: done"
