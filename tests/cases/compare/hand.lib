/* Round figures for tests/compare.test, worked out by hand in the test.
   Every table is read at 0.15 ns slews and 0.005 pF, which lie a quarter
   of the way along the slew index 0.1 to 0.3, halfway along the
   constrained slew index 0.05 to 0.25 and 0.4 of the way along the load
   index 0.001 to 0.011. The delay_load_slew and check_data_clock
   templates name their variables in the opposite order. */
library ("compare_hand") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    slew_lower_threshold_pct_fall : 20.000000;
    slew_lower_threshold_pct_rise : 20.000000;
    slew_upper_threshold_pct_fall : 80.000000;
    slew_upper_threshold_pct_rise : 80.000000;
    slew_derate_from_library : 1.000000;
    lu_table_template ("delay_slew_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("delay_load_slew") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("check_clock_data") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("check_data_clock") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("width_clock") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2");
    }

    cell ("hand_edff_1") {
        area : 20.000000;
        cell_leakage_power : 0.012500;
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("width_clock") {
                    index_1 ("0.1, 0.3");
                    values ("0.900, 0.950");
                }
                fall_constraint ("width_clock") {
                    index_1 ("0.1, 0.3");
                    values ("0.910, 0.960");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("check_clock_data") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.05, 0.25");
                    values ("0.10, 0.20", "0.30, 0.40");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.05, 0.25");
                    values ("0.14, 0.24", "0.34, 0.44");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("check_clock_data") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.05, 0.25");
                    values ("-0.10, -0.02", "0.02, 0.10");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.05, 0.25");
                    values ("0.00, 0.10", "0.20, 0.30");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("check_data_clock") {
                    index_1 ("0.05, 0.25");
                    index_2 ("0.1, 0.3");
                    values ("0.21, 0.31", "0.41, 0.51");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.05, 0.25");
                    values ("0.05, 0.15", "0.25, 0.35");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("check_clock_data") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.05, 0.25");
                    values ("-0.20, -0.10", "-0.10, 0.00");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.05, 0.25");
                    values ("-0.05, 0.05", "0.05, 0.15");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_slew_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.011");
                    values ("0.20, 0.30", "0.40, 0.50");
                }
                cell_fall ("delay_load_slew") {
                    index_1 ("0.001, 0.011");
                    index_2 ("0.1, 0.3");
                    values ("0.25, 0.45", "0.35, 0.55");
                }
            }
        }
    }

    cell ("hand_dff_1") {
        area : 12.500000;
        cell_leakage_power : 0.004000;
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("check_clock_data") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.05, 0.25");
                    values ("0.11, 0.11", "0.11, 0.11");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.05, 0.25");
                    values ("0.06, 0.06", "0.06, 0.06");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("check_clock_data") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.05, 0.25");
                    values ("0.02, 0.02", "0.02, 0.02");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.05, 0.25");
                    values ("0.03, 0.03", "0.03, 0.03");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                when : "D";
                cell_rise ("delay_slew_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.011");
                    values ("0.50, 0.60", "0.70, 0.80");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.011");
                    values ("0.40, 0.50", "0.60, 0.70");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                when : "!D";
                cell_rise ("delay_slew_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.011");
                    values ("0.60, 0.70", "0.80, 0.90");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.011");
                    values ("0.30, 0.40", "0.50, 0.60");
                }
            }
        }
    }
}
