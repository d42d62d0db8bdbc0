# ============================================================================
# liberty.tcl  Liberty cell groups and library files
# ============================================================================

namespace eval liberty {}

# ----------------------------------------------------------------------------
# Numbers and tables
# ----------------------------------------------------------------------------

proc liberty::number {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e30}} finite] || !$finite} {
        error "liberty: '$value' is not a number"
    }
    set text [format %.6f $value]
    if {$text eq "-0.000000"} {
        set text 0.000000
    }
    return $text
}

proc liberty::row {values} {
    set words {}
    foreach value $values {
        lappend words [number $value]
    }
    return "\"[join $words {, }]\""
}

# A table group: name, template, index_1, optional index_2, and rows.
proc liberty::table {indent name template index1 index2 rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    lappend lines "$pad    index_1([row $index1]);"
    if {[llength $index2] > 0} {
        lappend lines "$pad    index_2([row $index2]);"
    }
    set texts {}
    foreach values $rows {
        lappend texts [row $values]
    }
    lappend lines "$pad    values([join $texts ", \\\n$pad           "]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# LEF area
# ----------------------------------------------------------------------------

proc liberty::lef_area {path cell} {
    if {![file isfile $path]} {
        error "liberty: no LEF at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern "MACRO\\s+$cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;"
    if {![regexp $pattern $text -> width height]} {
        error "liberty: $path has no SIZE for $cell"
    }
    if {![string is double -strict $width] || ![string is double -strict $height]} {
        error "liberty: $path gives an unreadable SIZE $width BY $height"
    }
    return [expr {$width * $height}]
}

# ----------------------------------------------------------------------------
# Cell group
# ----------------------------------------------------------------------------

proc liberty::when_text {when} {
    return [expr {$when eq "" ? "" : "            when : \"$when\";"}]
}

proc liberty::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc liberty::pg_pins {} {
    return {        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }}
}

# An input pin's internal_power group. energies: slew -> {rise_energy
# fall_energy ...} in fJ.
proc liberty::input_power {when energies slews} {
    set rise {}
    set fall {}
    foreach slew $slews {
        lappend rise [expr {[dict get $energies $slew rise_energy] / 1000.0}]
        lappend fall [expr {[dict get $energies $slew fall_energy] / 1000.0}]
    }
    set lines [list "            internal_power () \{"]
    lappend lines [table 16 fall_power power_inputs_1 $slews {} [list $fall]]
    lappend lines [table 16 rise_power power_inputs_1 $slews {} [list $rise]]
    if {$when ne ""} {
        lappend lines "                when : \"$when\";"
    }
    lappend lines "            \}"
    return [join $lines \n]
}

# The CLK pin's rise and fall capacitance, each the greatest over the enable
# states, so that a gated cell's enabled state is not understated.
proc liberty::clock_capacitance {clock reference} {
    set rise ""
    set fall ""
    dict for {when table} $clock {
        set value [dict get $table $reference rise_capacitance]
        if {$rise eq "" || $value > $rise} {
            set rise $value
        }
        set value [dict get $table $reference fall_capacitance]
        if {$fall eq "" || $value > $fall} {
            set fall $value
        }
    }
    if {$rise eq ""} {
        error "liberty: no clock state was measured"
    }
    return [list $rise $fall]
}

# figures: as char::main collects them. Energies are in fJ and written in pJ.
proc liberty::cell_text {figures area} {
    set description [dict get $figures description]
    set cell [dict get $description cell]
    set slews [dict keys [dict get $figures arcs]]
    set loads [dict get $description loads]
    set constraint_slews [dict keys [dict get $figures pulse high]]

    set lines {}
    lappend lines "    cell (\"$cell\") \{"
    lappend lines "        area : [number $area];"

    # Leakage
    set values {}
    foreach state [dict get $figures leakage] {
        lappend values [lindex $state 1]
    }
    lappend lines "        cell_leakage_power : [number [mean $values]];"
    foreach state [dict get $figures leakage] {
        lassign $state when value
        lappend lines "        leakage_power () \{" "            value : [number $value];" \
                      "            when : \"$when\";" "        \}"
    }

    # Function
    lappend lines "        ff (\"IQ\",\"IQ_N\") \{" "            clocked_on : \"CLK\";" \
                  "            next_state : \"[dict get $description next_state]\";" "        \}"
    lappend lines [pg_pins]

    # Clock pin
    set reference [lindex $slews 2]
    lassign [clock_capacitance [dict get $figures clock] $reference] rise_capacitance fall_capacitance
    lappend lines "        pin (\"CLK\") \{"
    lappend lines "            capacitance : [number [expr {($rise_capacitance + $fall_capacitance) / 2}]];"
    lappend lines "            clock : \"true\";" "            direction : \"input\";"
    lappend lines "            fall_capacitance : [number $fall_capacitance];"
    dict for {when table} [dict get $figures clock] {
        lappend lines [input_power $when $table $slews]
    }
    lappend lines "            max_transition : 1.500000;"
    lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    lappend lines "            rise_capacitance : [number $rise_capacitance];"
    set high {}
    set low {}
    foreach slew $constraint_slews {
        lappend high [dict get $figures pulse high $slew]
        lappend low  [dict get $figures pulse low $slew]
    }
    lappend lines "            timing () \{"
    lappend lines [table 16 fall_constraint constraint_3_0_1 $constraint_slews {} [list $low]]
    lappend lines "                related_pin : \"CLK\";"
    lappend lines [table 16 rise_constraint constraint_3_0_1 $constraint_slews {} [list $high]]
    lappend lines "                timing_type : \"min_pulse_width\";"
    lappend lines "            \}"
    lappend lines "        \}"

    # Data pins, in port order
    set reference_pins [dict get $figures pins $reference]
    set pin_states [dict get $description pin_states]
    foreach pin [lsort [dict keys $pin_states]] {
        set when [lindex [dict get $pin_states $pin] 0]
        set rise_capacitance [dict get $reference_pins $pin rise_capacitance]
        set fall_capacitance [dict get $reference_pins $pin fall_capacitance]
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            capacitance : [number [expr {($rise_capacitance + $fall_capacitance) / 2}]];"
        lappend lines "            clock : \"false\";" "            direction : \"input\";"
        lappend lines "            fall_capacitance : [number $fall_capacitance];"
        set energies [dict create]
        foreach slew $slews {
            dict set energies $slew [dict get $figures pins $slew $pin]
        }
        lappend lines [input_power $when $energies $slews]
        if {[dict exists $description idle_states $pin]} {
            set energies [dict create]
            foreach slew $slews {
                dict set energies $slew [dict get $figures idle $slew $pin]
            }
            lappend lines [input_power [lindex [dict get $description idle_states $pin] 0] $energies $slews]
        }
        lappend lines "            max_transition : 1.500000;"
        lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        lappend lines "            rise_capacitance : [number $rise_capacitance];"
        foreach kind {setup hold} {
            lappend lines "            timing () \{"
            foreach edge {fall rise} {
                set grid [dict get $figures constraints $pin $kind $edge]
                set rows {}
                foreach clock_slew $constraint_slews {
                    set row {}
                    foreach data_slew $constraint_slews {
                        lappend row [dict get $grid [list $clock_slew $data_slew]]
                    }
                    lappend rows $row
                }
                lappend lines [table 16 ${edge}_constraint vio_3_3_1 $constraint_slews $constraint_slews $rows]
                if {$edge eq "fall"} {
                    lappend lines "                related_pin : \"CLK\";"
                }
            }
            lappend lines "                timing_type : \"${kind}_rising\";"
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }

    # Output
    set tables [dict create]
    foreach name {rise_delay fall_delay rise_slew fall_slew rise_energy fall_energy} {
        set rows {}
        foreach slew $slews {
            set row {}
            foreach load $loads {
                set value [dict get $figures arcs $slew $load $name]
                if {[string match *energy $name]} {
                    set value [expr {$value / 1000.0}]
                }
                lappend row $value
            }
            lappend rows $row
        }
        dict set tables $name $rows
    }
    lappend lines "        pin (\"Q\") \{"
    lappend lines "            direction : \"output\";" "            function : \"IQ\";"
    lappend lines "            internal_power () \{"
    lappend lines [table 16 fall_power power_outputs_1 $slews $loads [dict get $tables fall_energy]]
    lappend lines "                related_pin : \"CLK\";"
    lappend lines [table 16 rise_power power_outputs_1 $slews $loads [dict get $tables rise_energy]]
    lappend lines "            \}"
    lappend lines "            max_capacitance : [number [lindex $loads end]];"
    lappend lines "            max_transition : 1.500000;"
    lappend lines "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    lappend lines "            timing () \{"
    lappend lines [table 16 cell_fall del_1_7_6 $slews $loads [dict get $tables fall_delay]]
    lappend lines [table 16 cell_rise del_1_7_6 $slews $loads [dict get $tables rise_delay]]
    lappend lines [table 16 fall_transition del_1_7_6 $slews $loads [dict get $tables fall_slew]]
    lappend lines "                related_pin : \"CLK\";"
    lappend lines [table 16 rise_transition del_1_7_6 $slews $loads [dict get $tables rise_slew]]
    lappend lines "                timing_sense : \"non_unate\";" "                timing_type : \"rising_edge\";"
    lappend lines "            \}"
    lappend lines "        \}"

    # Scan view
    set test [dict get $description test_cell]
    if {[dict size $test] > 0} {
        lappend lines "        test_cell () \{"
        lappend lines "            ff (\"IQ\",\"IQ_N\") \{" "                clocked_on : \"CLK\";" \
                      "                next_state : \"[dict get $test next_state]\";" "            \}"
        foreach pin [dict get $description inputs] {
            lappend lines "            pin (\"$pin\") \{" "                direction : \"input\";"
            if {$pin eq [dict get $test scan_in]} {
                lappend lines "                signal_type : \"test_scan_in\";"
            } elseif {$pin eq [dict get $test scan_enable]} {
                lappend lines "                signal_type : \"test_scan_enable\";"
            }
            lappend lines "            \}"
        }
        lappend lines "            pin (\"Q\") \{" "                direction : \"output\";" \
                      "                function : \"IQ\";" "                signal_type : \"test_scan_out\";" "            \}"
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

proc liberty::write_cell {path figures area} {
    set channel [open $path w]
    puts $channel [cell_text $figures $area]
    close $channel
}

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

proc liberty::header {corner} {
    set name [dict get $corner name]
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    # The template is closed so that its braces balance; the library's own
    # closing brace is written after the cells.
    set text [string map [list @NAME@ $name @VDD@ $vdd @TEMP@ $temp] {/* Generated by char/library.tcl from the acf characterisation jobs; not edited by hand. */
library ("acf__@NAME@") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.000000, "pf");
    default_cell_leakage_power : 0.000000;
    default_fanout_load : 1.000000;
    default_inout_pin_cap : 0.000000;
    default_input_pin_cap : 0.000000;
    default_output_pin_cap : 0.000000;
    default_max_transition : 1.500000;
    default_leakage_power_density : 0.000000;
    default_operating_conditions : "@NAME@";
    operating_conditions ("@NAME@") {
        process : 1.000000;
        temperature : @TEMP@;
        voltage : @VDD@;
        tree_type : "balanced_tree";
    }
    nom_process : 1.000000;
    nom_temperature : @TEMP@;
    nom_voltage : @VDD@;
    voltage_map ("VGND", 0.000000);
    voltage_map ("VNB", 0.000000);
    voltage_map ("VPB", @VDD@);
    voltage_map ("VPWR", @VDD@);
    input_threshold_pct_fall : 50.000000;
    input_threshold_pct_rise : 50.000000;
    output_threshold_pct_fall : 50.000000;
    output_threshold_pct_rise : 50.000000;
    slew_lower_threshold_pct_fall : 20.000000;
    slew_lower_threshold_pct_rise : 20.000000;
    slew_upper_threshold_pct_fall : 80.000000;
    slew_upper_threshold_pct_rise : 80.000000;
    slew_derate_from_library : 1.000000;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    lu_table_template ("del_1_7_6") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
}
}]
    return [string range $text 0 end-2]
}

# Joins the cell groups of one corner, in the order given.
proc liberty::write_library {path corner cell_files} {
    set parts [list [header $corner]]
    foreach file $cell_files {
        if {![file isfile $file]} {
            error "liberty: no cell group at $file"
        }
        set channel [open $file r]
        set text [string trimright [read $channel]]
        close $channel
        if {![regexp {^    cell \("[^"]+"\) \{} $text] || ![string match "*\n    \}" $text]} {
            error "liberty: $file is not one whole cell group"
        }
        lappend parts "" $text
    }
    lappend parts "\}"
    set channel [open $path w]
    puts $channel [join $parts \n]
    close $channel
}
