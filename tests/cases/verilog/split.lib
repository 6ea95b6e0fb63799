/* an exclusive-or of three inputs with each input split by sense, made-up tables whose corners all differ, for the Verilog model's tests */
library ("split") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("xor3_1") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "A^B^C";
            timing () {
                related_pin : "A";
                sdf_cond : "~B & ~C | B & C";
                when : "!B&!C | B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.100, 0.111, 0.122", \
                           "0.203, 0.224, 0.245", \
                           "0.306, 0.337, 0.368");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.140, 0.151, 0.162", \
                           "0.243, 0.264, 0.285", \
                           "0.346, 0.377, 0.408");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
            timing () {
                related_pin : "A";
                sdf_cond : "~B & C | B & ~C";
                when : "!B&C | B&!C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.300, 0.311, 0.322", \
                           "0.403, 0.424, 0.445", \
                           "0.506, 0.537, 0.568");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.340, 0.351, 0.362", \
                           "0.443, 0.464, 0.485", \
                           "0.546, 0.577, 0.608");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
            timing () {
                related_pin : "B";
                sdf_cond : "~A & ~C | A & C";
                when : "!A&!C | A&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.500, 0.511, 0.522", \
                           "0.603, 0.624, 0.645", \
                           "0.706, 0.737, 0.768");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.540, 0.551, 0.562", \
                           "0.643, 0.664, 0.685", \
                           "0.746, 0.777, 0.808");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
            timing () {
                related_pin : "B";
                sdf_cond : "~A & C | A & ~C";
                when : "!A&C | A&!C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.700, 0.711, 0.722", \
                           "0.803, 0.824, 0.845", \
                           "0.906, 0.937, 0.968");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.740, 0.751, 0.762", \
                           "0.843, 0.864, 0.885", \
                           "0.946, 0.977, 1.008");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
        }
    }
    cell ("xor3_states_1") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "A^B^C";
            timing () {
                related_pin : "A";
                sdf_cond : "~B & ~C";
                when : "!B&!C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.100, 0.111, 0.122", \
                           "0.203, 0.224, 0.245", \
                           "0.306, 0.337, 0.368");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.140, 0.151, 0.162", \
                           "0.243, 0.264, 0.285", \
                           "0.346, 0.377, 0.408");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
            timing () {
                related_pin : "A";
                sdf_cond : "B & C";
                when : "B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.150, 0.161, 0.172", \
                           "0.253, 0.274, 0.295", \
                           "0.356, 0.387, 0.418");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.070, 0.081, 0.092", \
                           "0.173, 0.194, 0.215", \
                           "0.276, 0.307, 0.338");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.190, 0.201, 0.212", \
                           "0.293, 0.314, 0.335", \
                           "0.396, 0.427, 0.458");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.080, 0.091, 0.102", \
                           "0.183, 0.204, 0.225", \
                           "0.286, 0.317, 0.348");
                }
            }
            timing () {
                related_pin : "A";
                sdf_cond : "~B & C";
                when : "!B&C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.300, 0.311, 0.322", \
                           "0.403, 0.424, 0.445", \
                           "0.506, 0.537, 0.568");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.340, 0.351, 0.362", \
                           "0.443, 0.464, 0.485", \
                           "0.546, 0.577, 0.608");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
            timing () {
                related_pin : "A";
                sdf_cond : "B & ~C";
                when : "B&!C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.370, 0.381, 0.392", \
                           "0.473, 0.494, 0.515", \
                           "0.576, 0.607, 0.638");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.090, 0.101, 0.112", \
                           "0.193, 0.214, 0.235", \
                           "0.296, 0.327, 0.358");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.410, 0.421, 0.432", \
                           "0.513, 0.534, 0.555", \
                           "0.616, 0.647, 0.678");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.100, 0.111, 0.122", \
                           "0.203, 0.224, 0.245", \
                           "0.306, 0.337, 0.368");
                }
            }
        }
    }
    cell ("xor3_swapped_1") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "A^B^C";
            timing () {
                related_pin : "A";
                sdf_cond : "~B & C | B & ~C";
                when : "!B&C | B&!C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.300, 0.311, 0.322", \
                           "0.403, 0.424, 0.445", \
                           "0.506, 0.537, 0.568");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.340, 0.351, 0.362", \
                           "0.443, 0.464, 0.485", \
                           "0.546, 0.577, 0.608");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
            timing () {
                related_pin : "A";
                sdf_cond : "~B & ~C | B & C";
                when : "!B&!C | B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.100, 0.111, 0.122", \
                           "0.203, 0.224, 0.245", \
                           "0.306, 0.337, 0.368");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.140, 0.151, 0.162", \
                           "0.243, 0.264, 0.285", \
                           "0.346, 0.377, 0.408");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
        }
    }
    cell ("xor3_no_cond_1") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "A^B^C";
            timing () {
                related_pin : "A";
                when : "!B&C | B&!C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.300, 0.311, 0.322", \
                           "0.403, 0.424, 0.445", \
                           "0.506, 0.537, 0.568");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.340, 0.351, 0.362", \
                           "0.443, 0.464, 0.485", \
                           "0.546, 0.577, 0.608");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
            timing () {
                related_pin : "A";
                sdf_cond : "~B & ~C | B & C";
                when : "!B&!C | B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.100, 0.111, 0.122", \
                           "0.203, 0.224, 0.245", \
                           "0.306, 0.337, 0.368");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.140, 0.151, 0.162", \
                           "0.243, 0.264, 0.285", \
                           "0.346, 0.377, 0.408");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
        }
    }
    cell ("xor3_wrong_cond_1") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "A^B^C";
            timing () {
                related_pin : "A";
                sdf_cond : "~B & ~C | B & C";
                when : "!B&C | B&!C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.300, 0.311, 0.322", \
                           "0.403, 0.424, 0.445", \
                           "0.506, 0.537, 0.568");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.340, 0.351, 0.362", \
                           "0.443, 0.464, 0.485", \
                           "0.546, 0.577, 0.608");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
            timing () {
                related_pin : "A";
                sdf_cond : "~B & ~C | B & C";
                when : "!B&!C | B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.100, 0.111, 0.122", \
                           "0.203, 0.224, 0.245", \
                           "0.306, 0.337, 0.368");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.140, 0.151, 0.162", \
                           "0.243, 0.264, 0.285", \
                           "0.346, 0.377, 0.408");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
        }
    }
    cell ("xor3_one_sense_1") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "A^B^C";
            timing () {
                related_pin : "A";
                sdf_cond : "~B & ~C | B & C";
                when : "!B&!C | B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.100, 0.111, 0.122", \
                           "0.203, 0.224, 0.245", \
                           "0.306, 0.337, 0.368");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.140, 0.151, 0.162", \
                           "0.243, 0.264, 0.285", \
                           "0.346, 0.377, 0.408");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
            timing () {
                related_pin : "A";
                sdf_cond : "~B & ~C | B & C";
                when : "!B&!C | B&C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.300, 0.311, 0.322", \
                           "0.403, 0.424, 0.445", \
                           "0.506, 0.537, 0.568");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.031, 0.042", \
                           "0.123, 0.144, 0.165", \
                           "0.226, 0.257, 0.288");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.340, 0.351, 0.362", \
                           "0.443, 0.464, 0.485", \
                           "0.546, 0.577, 0.608");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.041, 0.052", \
                           "0.133, 0.154, 0.175", \
                           "0.236, 0.267, 0.298");
                }
            }
        }
    }
}
