# the latest rise and fall at every cell output; sta 3.1.0 crashes on these properties unless a report has
# found the timing first
proc views_arrivals {} {
    puts "views: arrivals"
    foreach pin [get_pins -hierarchical *] {
        if {[get_property $pin direction] != "input"} {
            puts "arrival [get_full_name $pin] [get_property $pin arrival_max_rise] [get_property $pin arrival_max_fall]"
        }
    }
}
