/* An SCE setup of acf_sedff_gated_1 far short of what the cell needs at
   (0.01, 0.01): SCE falls after the rising edge of CLK. */
library ("acf__probe_short") {
    time_unit : "1ns";
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("acf_sedff_gated_1") {
        pin ("SCE") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.300000, -0.200000, -0.100000", \
                           "-0.250000, -0.150000, -0.050000", \
                           "-0.200000, -0.100000, 0.000000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
    }
}
