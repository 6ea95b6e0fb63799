/* split pin pairs of fa_1 for the tests of jigaged.sdf; timing groups without tables */
library ("fa_split") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__fa_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("CIN") {
            direction : "input";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B) | (A&CIN) | (B&CIN)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
            timing () {
                related_pin : "A";
                sdf_cond : "~B & ~CIN";
                when : "!B&!CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "A";
                sdf_cond : "B & CIN";
                when : "B&CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "A";
                sdf_cond : "~B & CIN";
                when : "!B&CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "A";
                sdf_cond : "B & ~CIN";
                when : "B&!CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B";
                sdf_cond : "~A & ~CIN | A & CIN";
                when : "!A&!CIN | A&CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B";
                sdf_cond : "~A & CIN | A & ~CIN";
                when : "!A&CIN | A&!CIN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
