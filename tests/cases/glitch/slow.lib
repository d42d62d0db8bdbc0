/* CLK low widths for tests/glitch.test at ss_100C_1v60. The least value,
   0.81 ns, is close to that of the committed ss_100C_1v60 Liberty. */
library ("acf__glitch_slow") {
    time_unit : "1ns";
    cell ("acf_sedff_gated_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.850000, 0.810000, 0.930000");
                }
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.100000, 0.100000, 0.100000");
                }
            }
        }
    }
}
