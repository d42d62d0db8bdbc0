/* An SCE setup of acf_sedff_gated_1 far longer than the cell needs at
   (0.01, 0.01), so every probe of it must pass. */
library ("acf__probe_generous") {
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
                    values("0.500000, 0.600000, 0.800000", \
                           "0.550000, 0.650000, 0.850000", \
                           "0.600000, 0.700000, 0.900000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
    }
}
