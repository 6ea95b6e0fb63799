/* synthetic library for the constraint check tests, with made-up values in ns */
library ("jigaged_small_fresh") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_3_4_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }

    cell ("sky130_fd_sc_hd__nokit_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.150, 0.400, 1.100");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.170, 0.430, 1.250");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.100, 0.200, 0.400", \
                           "0.080, 0.180, 0.370", \
                           "0.040, 0.130, 0.310");
                }
                fall_constraint ("vio_3_4_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.25, 0.5, 1.5");
                    values("0.120, 0.170, 0.230, 0.450", \
                           "0.100, 0.150, 0.210, 0.420", \
                           "0.060, 0.110, 0.170, 0.360");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.040, -0.110, -0.250", \
                           "-0.010, -0.080, -0.220", \
                           "0.040, -0.030, -0.170");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.070, -0.160, -0.320", \
                           "-0.045, -0.130, -0.290", \
                           "0.000, -0.080, -0.240");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }

    cell ("sky130_fd_sc_hd__nokit_2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
}
