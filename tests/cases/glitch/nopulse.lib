/* A CLK pin without a min_pulse_width group. */
library ("acf__glitch") {
    time_unit : "1ns";
    cell ("acf_sedff_gated_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
    }
}
