/* Probe library for tests/verilog.test. The tables are small so that
   their interpolation can be worked by hand. */
library ("acf__probe") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("setup_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("pulse_2") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2");
    }

    cell ("acf_sedff_probe_1") {
        area : 25.024000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&DE&!SCE) | (IQ&!DE&!SCE) | (SCD&SCE)";
        }
        pin ("SCE") {
            direction : "input";
            capacitance : 0.003000;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("delay_3_3") {
                    index_1 ("0.01, 0.1, 0.2");
                    index_2 ("0.001, 0.003, 0.013");
                    values ("0.10, 0.11, 0.13", \
                            "0.18, 0.20, 0.25", \
                            "0.28, 0.31, 0.41");
                }
                cell_rise ("delay_3_3") {
                    index_1 ("0.01, 0.1, 0.2");
                    index_2 ("0.001, 0.003, 0.013");
                    values ("0.11, 0.12, 0.15", \
                            "0.20, 0.22, 0.30", \
                            "0.30, 0.34, 0.50");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("setup_2_2") {
                    index_1 ("0.05, 0.25");
                    index_2 ("0.05, 0.45");
                    values ("0.10, 0.18", "0.14, 0.30");
                }
                fall_constraint ("setup_2_2") {
                    index_1 ("0.05, 0.25");
                    index_2 ("0.05, 0.45");
                    values ("0.08, 0.12", "0.10, 0.18");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("setup_2_2") {
                    index_1 ("0.05, 0.25");
                    index_2 ("0.05, 0.45");
                    values ("-0.02, -0.06", "0.00, -0.04");
                }
                fall_constraint ("setup_2_2") {
                    index_1 ("0.05, 0.25");
                    index_2 ("0.05, 0.45");
                    values ("0.04, 0.00", "0.06, 0.02");
                }
            }
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_2") {
                    index_1 ("0.05, 0.25");
                    values ("0.16, 0.36");
                }
                rise_constraint ("pulse_2") {
                    index_1 ("0.05, 0.25");
                    values ("0.20, 0.30");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
        }
        pin ("DE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("setup_2_2") {
                    index_1 ("0.05, 0.25");
                    index_2 ("0.05, 0.45");
                    values ("0.12, 0.16", "0.16, 0.24");
                }
                fall_constraint ("setup_2_2") {
                    index_1 ("0.05, 0.25");
                    index_2 ("0.05, 0.45");
                    values ("0.20, 0.28", "0.24, 0.40");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("setup_2_2") {
                    index_1 ("0.05, 0.25");
                    index_2 ("0.05, 0.45");
                    values ("0.06, 0.02", "0.08, 0.04");
                }
                fall_constraint ("setup_2_2") {
                    index_1 ("0.05, 0.25");
                    index_2 ("0.05, 0.45");
                    values ("-0.04, -0.08", "-0.02, -0.06");
                }
            }
        }
    }
}
