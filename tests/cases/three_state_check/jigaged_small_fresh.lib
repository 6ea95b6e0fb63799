/* synthetic library for the three-state check tests, with made-up values in ns on loads 8 fF above those outside Z */
library ("jigaged_small_fresh") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.007;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.008;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    index_1("0.1, 0.3, 1.1");
                    index_2("0.010, 0.030, 0.110");
                    values("0.100, 0.140, 0.300", \
                           "0.120, 0.170, 0.360", \
                           "0.200, 0.260, 0.500");
                }
                rise_transition ("del_3_3") {
                    index_1("0.1, 0.3, 1.1");
                    index_2("0.010, 0.030, 0.110");
                    values("0.030, 0.060, 0.200", \
                           "0.050, 0.080, 0.220", \
                           "0.150, 0.180, 0.320");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1, 0.3, 1.1");
                    index_2("0.010, 0.030, 0.110");
                    values("0.090, 0.120, 0.250", \
                           "0.110, 0.150, 0.300", \
                           "0.190, 0.240, 0.420");
                }
                fall_transition ("del_3_3") {
                    index_1("0.1, 0.3, 1.1");
                    index_2("0.010, 0.030, 0.110");
                    values("0.025, 0.050, 0.170", \
                           "0.045, 0.070, 0.190", \
                           "0.140, 0.160, 0.290");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_3_3") {
                    index_1("0.1, 0.3, 1.1");
                    index_2("0.010, 0.030, 0.110");
                    values("0.110, 0.150, 0.310", \
                           "0.130, 0.180, 0.370", \
                           "0.210, 0.270, 0.510");
                }
                rise_transition ("del_3_3") {
                    index_1("0.1, 0.3, 1.1");
                    index_2("0.010, 0.030, 0.110");
                    values("0.031, 0.061, 0.201", \
                           "0.051, 0.081, 0.221", \
                           "0.151, 0.181, 0.321");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1, 0.3, 1.1");
                    index_2("0.010, 0.030, 0.110");
                    values("0.095, 0.125, 0.255", \
                           "0.115, 0.155, 0.305", \
                           "0.195, 0.245, 0.425");
                }
                fall_transition ("del_3_3") {
                    index_1("0.1, 0.3, 1.1");
                    index_2("0.010, 0.030, 0.110");
                    values("0.026, 0.051, 0.171", \
                           "0.046, 0.071, 0.191", \
                           "0.141, 0.161, 0.291");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_3_3") {
                    index_1("0.1, 0.3, 1.1");
                    index_2("0.010, 0.030, 0.110");
                    values("0.060, 0.200, 0.900", \
                           "0.070, 0.210, 0.910", \
                           "0.090, 0.230, 0.930");
                }
                cell_fall ("del_3_3") {
                    index_1("0.1, 0.3, 1.1");
                    index_2("0.010, 0.030, 0.110");
                    values("0.050, 0.150, 0.700", \
                           "0.060, 0.160, 0.710", \
                           "0.080, 0.180, 0.730");
                }
                rise_transition ("scalar") {
                    values("0.0");
                }
                fall_transition ("scalar") {
                    values("0.0");
                }
            }
        }
    }
}
