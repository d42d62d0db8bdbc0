/* Constraint tables of acf_sedff_gated_1 for tests/probe.test. No two
   tables share a value at a point, so a swapped axis, edge, kind or width
   shows. DE has a hold group and no setup group, and SCD has two setup
   groups. */
library ("acf__probe_unit") {
    time_unit : "1ns";
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("acf_sedff_gated_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.460000, 0.770000, 1.310000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.210000, 0.270000, 0.350000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("DE") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.010000, -0.020000, -0.030000", \
                           "-0.040000, -0.050000, -0.060000", \
                           "-0.070000, -0.080000, -0.090000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.010000, 0.020000, 0.030000", \
                           "0.040000, 0.050000, 0.060000", \
                           "0.070000, 0.080000, 0.090000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("SCD") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.110000, 0.120000, 0.130000", \
                           "0.140000, 0.150000, 0.160000", \
                           "0.170000, 0.180000, 0.190000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.210000, 0.220000, 0.230000", \
                           "0.240000, 0.250000, 0.260000", \
                           "0.270000, 0.280000, 0.290000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("SCE") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.200000, 0.300000, 0.500000", \
                           "0.260000, 0.380000, 0.620000", \
                           "0.350000, 0.470000, 0.800000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.110000, 0.150000, 0.230000", \
                           "0.130000, 0.170000, 0.250000", \
                           "0.160000, 0.200000, 0.280000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.150000, -0.250000, -0.420000", \
                           "-0.120000, -0.220000, -0.390000", \
                           "-0.090000, -0.190000, -0.360000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.040000, 0.020000, -0.010000", \
                           "0.060000, 0.030000, 0.005000", \
                           "0.090000, 0.070000, 0.045000");
                }
                timing_type : "hold_rising";
            }
        }
    }
}
