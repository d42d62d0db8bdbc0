/* Energies of acf_case_1 for tests/energy_check.test. Each table changes
   across its index, so the bench's 0.09 ns and 5 fF fall between points. */
library ("acf__case_a") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.000000, "pf");
    default_operating_conditions : "case_a";
    operating_conditions ("case_a") {
        voltage : 1.800000;
    }
    nom_voltage : 1.800000;
    slew_lower_threshold_pct_fall : 20.000000;
    slew_lower_threshold_pct_rise : 20.000000;
    slew_upper_threshold_pct_fall : 80.000000;
    slew_upper_threshold_pct_rise : 80.000000;
    slew_derate_from_library : 1.000000;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }
    cell ("acf_case_1") {
        pin ("CLK") {
            capacitance : 0.002600;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.002700;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    values ("-0.003000, -0.002500, -0.001300, 0.000000");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    values ("0.001000, 0.002000, 0.004000, 0.008000");
                }
                when : "!DE&!SCE";
            }
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    values ("0.054000, 0.052000, 0.048000, 0.046000");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    values ("0.042000, 0.040000, 0.038000, 0.036000");
                }
                when : "DE&!SCE";
            }
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    values ("0.064000, 0.062000, 0.058000, 0.056000");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    values ("0.052000, 0.050000, 0.048000, 0.046000");
                }
                when : "SCE";
            }
            rise_capacitance : 0.002500;
        }
        pin ("D") {
            capacitance : 0.001600;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    values ("0.026000, 0.025000, 0.023000, 0.021000");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    values ("0.025000, 0.024000, 0.022000, 0.020000");
                }
                when : "!SCE&DE";
            }
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    values ("0.013000, 0.012000, 0.011000, 0.010000");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    values ("0.012000, 0.011000, 0.010000, 0.009000");
                }
                when : "!SCE&!DE";
            }
            rise_capacitance : 0.001600;
        }
        pin ("DE") {
            capacitance : 0.001600;
            direction : "input";
        }
        pin ("SCD") {
            capacitance : 0.001600;
            direction : "input";
        }
        pin ("SCE") {
            capacitance : 0.003000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    index_2 ("0.001000, 0.003000, 0.013000, 0.050000");
                    values ("0.022000, 0.023000, 0.025000, 0.028000", \
                            "0.023000, 0.024000, 0.026000, 0.029000", \
                            "0.024000, 0.025000, 0.028000, 0.031000", \
                            "0.026000, 0.027000, 0.030000, 0.033000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.010000, 0.070000, 0.150000, 0.500000");
                    index_2 ("0.001000, 0.003000, 0.013000, 0.050000");
                    values ("0.020000, 0.021000, 0.023000, 0.026000", \
                            "0.021000, 0.022000, 0.024000, 0.027000", \
                            "0.023000, 0.024000, 0.027000, 0.030000", \
                            "0.025000, 0.026000, 0.029000, 0.032000");
                }
            }
        }
    }
}
