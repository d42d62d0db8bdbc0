/* CLK low widths for tests/glitch.test. The least value comes last. */
library ("acf__glitch") {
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
                    values ("0.610000, 0.480000, 0.460000");
                }
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.100000, 0.100000, 0.100000");
                }
            }
        }
    }
}
