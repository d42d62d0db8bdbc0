library ("acf__probe") {
    time_unit : "1ns";
    cell ("acf_sedff_probe_1") {
        area : 25.024000
        pin ("D") {
            direction : "input";
        }
    }
}
