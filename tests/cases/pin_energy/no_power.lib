/* SCD without internal power */
library ("acf__pin_energy") {
    time_unit : "1ns";
    cell ("acf_sedff_gated_1") {
        pin ("SCD") {
            direction : "input";
        }
    }
}
