/* the three-state pin pair of ebufn_4 for the tests of jigaged.sdf; timing groups without tables */
library ("ebufn_release") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
