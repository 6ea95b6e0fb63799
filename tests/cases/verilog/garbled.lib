/* cells whose models cannot be written */
library ("garbled") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("unknown_token_1") {
        area : 3.75;
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(A $ B)";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.010, 0.020", \
                           "0.015, 0.030");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.011, 0.021", \
                           "0.016, 0.031");
                }
            }
        }
    }
    cell ("stray_pin_1") {
        area : 3.75;
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!C)";
        }
    }
    cell ("no_fall_1") {
        area : 3.75;
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.010, 0.020", \
                           "0.015, 0.030");
                }
            }
        }
    }
}
