/* cells whose models cannot be written, combinational and with storage */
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
    cell ("ff_clear_1") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "D";
        }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
            }
        }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("ff_gated_clock_1") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "(CLK&D)";
            next_state : "D";
        }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
            }
        }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("ff_no_hold_1") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
            }
        }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("ff_other_clock_1") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "D";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.01, 0.5");
                    values("0.050, 0.080");
                }
            }
        }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("latch_1") {
        area : 20.0;
        latch ("IQ","IQ_N") {
            enable : "CLK";
            data_in : "D";
        }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
}
