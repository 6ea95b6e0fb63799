# every delay arc of the listed pin pairs at min and max, annotated or calculated
proc views_delays {} {
    puts "views: delays"
    foreach {from to} $::env(VIEWS_ARCS) {
        foreach min_max {min max} {
            puts "delays $min_max $from $to"
            report_dcalc -from [get_pins $from] -to [get_pins $to] -$min_max -digits 6
        }
    }
}
