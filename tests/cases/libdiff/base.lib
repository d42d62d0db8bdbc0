library ("acf__case_a") {
    delay_model : "table_lookup";
    cell ("acf_case_1") {
        area : 46.294400;
        leakage_power () {
            value : 0.080000;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.090000;
            when : "CLK&D&Q";
        }
        pin ("CLK") {
            capacitance : 0.001700;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.001600;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.500000");
                    values ("0.002000, 0.003000");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.500000");
                    values ("0.020000, 0.021000");
                }
                when : "!DE";
            }
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.500000");
                    values ("0.030000, 0.031000");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.500000");
                    values ("0.040000, 0.041000");
                }
                when : "DE";
            }
            rise_capacitance : 0.001800;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.010000, 0.500000");
                    values ("0.300000, 0.500000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.010000, 0.500000");
                    values ("0.250000, 0.400000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.001500;
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.100000, 0.150000", "0.200000, 0.500000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.110000, 0.160000", "0.210000, 0.510000");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                cell_fall ("delay_outputs_1") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.000500, 0.006500");
                    values ("0.300000, 0.400000", "0.350000, 0.450000");
                }
                cell_rise ("delay_outputs_1") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.000500, 0.006500");
                    values ("0.200000, 0.300000", "0.250000, 0.350000");
                }
                fall_transition ("delay_outputs_1") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.000500, 0.006500");
                    values ("0.040000, 0.090000", "0.040000, 0.090000");
                }
                related_pin : "CLK";
                rise_transition ("delay_outputs_1") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.000500, 0.006500");
                    values ("0.050000, 0.100000", "0.050000, 0.100000");
                }
                timing_type : "rising_edge";
            }
        }
    }
}
