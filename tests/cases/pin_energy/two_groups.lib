/* SCD with two internal_power groups */
library ("acf__pin_energy") {
    time_unit : "1ns";
    cell ("acf_sedff_gated_1") {
        pin ("SCD") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.5");
                    values ("0.021930, 0.008000");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.5");
                    values ("0.017180, 0.009000");
                }
                when : "SCE";
            }
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.5");
                    values ("0.005000, 0.005000");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.5");
                    values ("0.005000, 0.005000");
                }
                when : "SCE";
            }
        }
    }
}
