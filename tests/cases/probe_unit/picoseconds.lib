/* Times in picoseconds, where the probe expects nanoseconds. */
library ("acf__probe_ps") {
    time_unit : "1ps";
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
                    values("500.000000, 600.000000, 800.000000", \
                           "550.000000, 650.000000, 850.000000", \
                           "600.000000, 700.000000, 900.000000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
    }
}
