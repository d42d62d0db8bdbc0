library ("acf__probe") {
    time_unit : "1ns";
    capacitive_load_unit (1.000000, "pf");
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("acf_dff_probe_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.20, 0.40", "0.30, 0.50");
                }
            }
        }
    }
}
