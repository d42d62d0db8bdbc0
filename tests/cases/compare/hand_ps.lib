/* The cells of hand.lib for tests/compare.test in other units: time in
   ps, capacitance in fF and leakage in pW, every index, table value and
   leakage figure scaled by 1000 to match. The figures must come out as
   those of hand.lib. */
library ("compare_hand_ps") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1.000000, "ff");
    default_operating_conditions : "ss_100C_1v60";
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
        cell_leakage_power : 12.5;
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("width_clock") {
                    index_1 ("100, 300");
                    values ("900, 950");
                }
                fall_constraint ("width_clock") {
                    index_1 ("100, 300");
                    values ("910, 960");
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
                    index_1 ("100, 300");
                    index_2 ("50, 250");
                    values ("100, 200", "300, 400");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("100, 300");
                    index_2 ("50, 250");
                    values ("140, 240", "340, 440");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("check_clock_data") {
                    index_1 ("100, 300");
                    index_2 ("50, 250");
                    values ("-100, -20", "20, 100");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("100, 300");
                    index_2 ("50, 250");
                    values ("0, 100", "200, 300");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("check_data_clock") {
                    index_1 ("50, 250");
                    index_2 ("100, 300");
                    values ("210, 310", "410, 510");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("100, 300");
                    index_2 ("50, 250");
                    values ("50, 150", "250, 350");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("check_clock_data") {
                    index_1 ("100, 300");
                    index_2 ("50, 250");
                    values ("-200, -100", "-100, 0");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("100, 300");
                    index_2 ("50, 250");
                    values ("-50, 50", "50, 150");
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
                    index_1 ("100, 300");
                    index_2 ("1, 11");
                    values ("200, 300", "400, 500");
                }
                cell_fall ("delay_load_slew") {
                    index_1 ("1, 11");
                    index_2 ("100, 300");
                    values ("250, 450", "350, 550");
                }
            }
        }
    }

    cell ("hand_dff_1") {
        area : 12.500000;
        cell_leakage_power : 4;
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
                    index_1 ("100, 300");
                    index_2 ("50, 250");
                    values ("110, 110", "110, 110");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("100, 300");
                    index_2 ("50, 250");
                    values ("60, 60", "60, 60");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("check_clock_data") {
                    index_1 ("100, 300");
                    index_2 ("50, 250");
                    values ("20, 20", "20, 20");
                }
                fall_constraint ("check_clock_data") {
                    index_1 ("100, 300");
                    index_2 ("50, 250");
                    values ("30, 30", "30, 30");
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
                    index_1 ("100, 300");
                    index_2 ("1, 11");
                    values ("500, 600", "700, 800");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("100, 300");
                    index_2 ("1, 11");
                    values ("400, 500", "600, 700");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                when : "!D";
                cell_rise ("delay_slew_load") {
                    index_1 ("100, 300");
                    index_2 ("1, 11");
                    values ("600, 700", "800, 900");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("100, 300");
                    index_2 ("1, 11");
                    values ("300, 400", "500, 600");
                }
            }
        }
    }
}
