/* a scan flip-flop with made-up tables whose corners all differ, for the Verilog model's tests */
library ("flip_flop") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("scan_ff_1") {
        area : 26.25;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.120, 0.300, 0.900");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.140, 0.350, 1.000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.060, 0.080, 0.120", \
                       "0.070, 0.100, 0.160", \
                       "0.090, 0.130, 0.220");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.065, 0.085, 0.125", \
                       "0.075, 0.105, 0.165", \
                       "0.095, 0.135, 0.225");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.060, -0.080, -0.120", \
                       "-0.030, -0.070, -0.100", \
                       "0.000, -0.040, -0.080");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.062, -0.083, -0.124", \
                       "-0.029, -0.072, -0.105", \
                       "0.002, -0.037, -0.086");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.080, 0.100, 0.140", \
                       "0.090, 0.120, 0.180", \
                       "0.110, 0.150, 0.240");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.085, 0.105, 0.145", \
                       "0.095, 0.125, 0.185", \
                       "0.115, 0.155, 0.245");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.080, -0.100, -0.140", \
                       "-0.050, -0.090, -0.120", \
                       "-0.020, -0.060, -0.100");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.082, -0.103, -0.144", \
                       "-0.049, -0.092, -0.125", \
                       "-0.018, -0.057, -0.106");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.100, 0.120, 0.160", \
                       "0.110, 0.140, 0.200", \
                       "0.130, 0.170, 0.260");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.105, 0.125, 0.165", \
                       "0.115, 0.145, 0.205", \
                       "0.135, 0.175, 0.265");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.100, -0.120, -0.160", \
                       "-0.070, -0.110, -0.140", \
                       "-0.040, -0.080, -0.120");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.102, -0.123, -0.164", \
                       "-0.069, -0.112, -0.145", \
                       "-0.038, -0.077, -0.126");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.300, 0.500", \
                       "0.380, 0.600");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.320, 0.540", \
                       "0.400, 0.660");
                }
            }
        }
    }
}
