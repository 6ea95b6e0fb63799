# every delay arc of the listed pin pairs at min and max, annotated or calculated. report_dcalc does not name the
# when of a conditional arc, so each timing edge is reported on its own after its condition.
proc views_delays {} {
    puts "views: delays"
    foreach {from to} $::env(VIEWS_ARCS) {
        foreach min_max {min max} {
            puts "delays $min_max $from $to"
            set sink [get_pins $to]
            foreach vertex [[get_pins $from] vertices] {
                set edges [$vertex out_edge_iterator]
                while {[$edges has_next]} {
                    set edge [$edges next]
                    if {[[$edge to] pin] == $sink} {
                        puts "when [$edge cond]"
                        sta::report_edge_dcalc $edge [sta::cmd_scene] $min_max 6
                    }
                }
                $edges finish
            }
        }
    }
}
