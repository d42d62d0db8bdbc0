# ============================================================================
# compare.test  Comparison of the acf cells with the kit's flip-flops
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set driver  [file join $root bench compare.tcl]
set cases   [file join $root tests cases compare]
set scratch [file join $root build tests compare]
set hand    [file join $cases hand.lib]
set hand_ps [file join $cases hand_ps.lib]
set values  [file join $cases values.csv]
set kit     [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

file delete -force $scratch
file mkdir $scratch

source $driver

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Returns the exit status and everything printed.
proc run_tcl {arguments} {
    set pipe [open |[list [info nameofexecutable] {*}$arguments 2>@1] r]
    set output [string trimright [read $pipe]]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $output]
}

# A copy of a case file with each key replaced, in the scratch folder. Every
# key must be found, so that a test cannot pass on an unchanged copy.
proc variant {name file changes} {
    global cases scratch
    set text [read_text [file join $cases $file]]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "$file holds no '$from'"
        }
    }
    return [write_text [file join $scratch $name] [string map $changes $text]]
}

# Liberty figures of one cell of a file, in ps, pW and um2 to 0.01
proc liberty {path cell {names {clock_to_q setup hold}} {corner tt_025C_1v80}} {
    set figures [dict get [compare::corner_figures $corner [list $path] [list $cell]] $cell]
    return [lmap name $names {format %.2f [dict get $figures $name]}]
}

# The figures of the hand cells at tt_025C_1v80, from a copy of values.csv
proc bench {changes {cells {hand_edff_1 hand_dff_1}}} {
    set path [variant values.csv values.csv $changes]
    set values [values::read_file $path]
    return [list [compare::bench_figures $values hand_edff_1 tt_025C_1v80 1 $path] \
                 [compare::bench_figures $values hand_dff_1 tt_025C_1v80 0 $path]]
}

# A library of one table under a template of the given variables. Returns
# the library and the table group.
proc probe_table {variables index1 index2 rows} {
    set text "library (\"probe\") {\n    lu_table_template (\"probe\") {\n"
    set number 0
    foreach variable $variables {
        append text "        variable_[incr number] : \"$variable\";\n"
    }
    append text "    }\n    cell (\"probe_1\") {\n        pin (\"Q\") {\n            timing () {\n"
    append text "                cell_rise (\"probe\") {\n"
    append text "                    index_1 (\"$index1\");\n"
    if {$index2 ne ""} {
        append text "                    index_2 (\"$index2\");\n"
    }
    append text "                    values ([join [lmap row $rows {string cat \" $row \"}] {, }]);\n"
    append text "                }\n            }\n        }\n    }\n}\n"
    set library [libread::parse $text probe.lib]
    set timing [libread::group [libread::group [libread::cell $library probe_1] pin Q] timing]
    return [list $library [libread::group $timing cell_rise]]
}

set delay_point [dict create input_net_transition 0.15 total_output_net_capacitance 0.005]

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

# At 0.15 ns and 0.005 pF the slew is a quarter of the way along 0.1 to 0.3
# and the load 0.4 of the way along 0.001 to 0.011. CLK to Q of
# hand_edff_1: the rise runs 0.20 + 0.4 * 0.10 = 0.24 to 0.40 + 0.04 = 0.44
# across the load, so 0.24 + 0.25 * 0.20 = 0.29 ns. The fall's template
# puts the load first: 0.25 + 0.25 * 0.20 = 0.30 at 0.001 pF and 0.35 +
# 0.05 = 0.40 at 0.011 pF, so 0.30 + 0.4 * 0.10 = 0.34 ns, the slower.
test hand-clock-to-q {CLK to Q is the slower edge, the fall read through a template of load first} -body {
    liberty $hand hand_edff_1 clock_to_q
} -result 340.00

# Setup, with the related slew a quarter and the constrained slew halfway
# along their indices. D rise: 0.15 and 0.35 across the constrained slew,
# so 0.20 ns; D fall: 0.19 and 0.39, so 0.24 ns. DE rise, whose template
# puts the constrained slew first: 0.21 + 0.025 = 0.235 and 0.435, so
# 0.335 ns; DE fall: 0.10 and 0.30, so 0.15 ns. Greatest: DE rise.
test hand-setup {setup is the greatest of D and DE, rise and fall} -body {
    liberty $hand hand_edff_1 setup
} -result 335.00

# Hold. D rise: -0.06 and 0.06, so -0.03 ns; D fall: 0.05 and 0.25, so
# 0.10 ns. DE rise: -0.15 and -0.05, so -0.125 ns; DE fall: 0.00 and 0.10,
# so 0.025 ns. Greatest: D fall.
test hand-hold {hold is the greatest of D and DE, rise and fall} -body {
    liberty $hand hand_edff_1 hold
} -result 100.00

# hand_dff_1 has two arcs from CLK to Q. The first gives 0.59 ns rise and
# 0.49 ns fall, the second 0.69 ns rise and 0.39 ns fall. Its D alone is
# constrained: setup 0.11 rise and 0.06 fall, hold 0.02 rise and 0.03 fall.
test hand-no-enable {a cell without DE takes D alone, and the slowest of its arcs} -body {
    list [liberty $hand hand_dff_1] [liberty $hand hand_dff_1 enable]
} -result {{690.00 110.00 30.00} 0.00}

test hand-leakage-area {leakage in 1nW is turned into pW, and area is kept} -body {
    list [liberty $hand hand_edff_1 {leakage area}] [liberty $hand hand_dff_1 {leakage area}]
} -result {{12.50 20.00} {4.00 12.50}}

test hand-other-units {the same cells in ps, fF and pW give the same figures} -body {
    set found {}
    foreach cell {hand_edff_1 hand_dff_1} {
        lappend found [liberty $hand_ps $cell {clock_to_q setup hold leakage area} ss_100C_1v60]
    }
    set found
} -result {{340.00 335.00 100.00 12.50 20.00} {690.00 110.00 30.00 4.00 12.50}}

test hand-command {the command prints the hand figures and a dash for the missing e_low_data} -body {
    run_tcl [list $driver -cells hand_edff_1,hand_dff_1 -caption hand $values [file join $scratch hand.svg] \
        tt_025C_1v80=$hand ss_100C_1v60=$hand_ps]
} -result [list 0 [string trim {
Figures at tt_025C_1v80, with delays and constraints read at 0.15 ns slews and 5 fF on Q.

+-------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| Cell        | e_high (fJ) | e_low (fJ) | e_low_data (fJ) | CLK to Q (ps) | Setup (ps) | Hold (ps) | Leakage (pW) | Area (um2) |
+=============+=============+============+=================+===============+============+===========+==============+============+
| hand_edff_1 | 120.5       | 40.4       | 45.0            | 340           | 335        | 100       | 12.5         | 20.00      |
+-------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| hand_dff_1  | 80.0        | 30.0       | -               | 690           | 110        | 30        | 4.0          | 12.50      |
+-------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+

Figures at ss_100C_1v60, with delays and constraints read at 0.15 ns slews and 5 fF on Q.

+-------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| Cell        | e_high (fJ) | e_low (fJ) | e_low_data (fJ) | CLK to Q (ps) | Setup (ps) | Hold (ps) | Leakage (pW) | Area (um2) |
+=============+=============+============+=================+===============+============+===========+==============+============+
| hand_edff_1 | 96.0        | 32.0       | 36.0            | 340           | 335        | 100       | 12.5         | 20.00      |
+-------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
| hand_dff_1  | 64.0        | 24.0       | -               | 690           | 110        | 30        | 4.0          | 12.50      |
+-------------+-------------+------------+-----------------+---------------+------------+-----------+--------------+------------+
}]]

# ----------------------------------------------------------------------------
# Worst of two, in both orders
# ----------------------------------------------------------------------------

test worst-rise-slower {a rise slower than the fall is taken} -body {
    liberty [variant rise_slower.lib hand.lib {
        {values ("0.20, 0.30", "0.40, 0.50")} {values ("0.30, 0.40", "0.50, 0.60")}
    }] hand_edff_1 clock_to_q
} -result 390.00

test worst-first-arc {the slower arc is taken when it comes first} -body {
    liberty [variant first_arc.lib hand.lib {
        {values ("0.50, 0.60", "0.70, 0.80")} {values ("0.70, 0.80", "0.90, 1.00")}
    }] hand_dff_1 clock_to_q
} -result 790.00

test worst-other-arc {an arc from CLK of another timing_type is not counted} -body {
    liberty [variant falling_edge.lib hand.lib {
        "timing_type : \"rising_edge\";\n                when : \"!D\";"
        "timing_type : \"falling_edge\";\n                when : \"!D\";"
    }] hand_dff_1 clock_to_q
} -result 590.00

# D setup fall raised to 0.39 and 0.59, so 0.44 ns over DE's 0.335 ns. A
# reader of the rise tables alone would give 0.335 ns, as one of the fall
# tables alone would give 0.24 ns on the hand cell.
test worst-setup-of-d {a D setup above that of DE is taken} -body {
    liberty [variant setup_of_d.lib hand.lib {
        {values ("0.14, 0.24", "0.34, 0.44")} {values ("0.34, 0.44", "0.54, 0.64")}
    }] hand_edff_1 setup
} -result 440.00

# DE hold rise raised to 0.25 and 0.35, so 0.275 ns over D's 0.10 ns
test worst-hold-of-de {a DE hold above that of D is taken, from a rise} -body {
    liberty [variant hold_of_de.lib hand.lib {
        {values ("-0.20, -0.10", "-0.10, 0.00")} {values ("0.20, 0.30", "0.30, 0.40")}
    }] hand_edff_1 hold
} -result 275.00

test worst-setup-rise-hold-fall {the rise and the fall are each taken where they are greater} -body {
    liberty $hand hand_dff_1 {setup hold}
} -result {110.00 30.00}

# ----------------------------------------------------------------------------
# Table lookup and its limits
# ----------------------------------------------------------------------------

test lookup-on-first {a point on the first index values gives the first value} -body {
    lassign [probe_table {input_net_transition total_output_net_capacitance} "0.15, 0.3" "0.005, 0.01" \
        {"0.11, 0.12" "0.21, 0.22"}] library group
    libread::lookup $library $group $delay_point
} -result 0.11

test lookup-on-last {a point on the last index values gives the last value} -body {
    lassign [probe_table {input_net_transition total_output_net_capacitance} "0.1, 0.15" "0.001, 0.005" \
        {"0.11, 0.12" "0.21, 0.22"}] library group
    libread::lookup $library $group $delay_point
} -result 0.22

test lookup-past-first-slew {a slew index that starts just past 0.15 ns fails} -body {
    lassign [probe_table {input_net_transition total_output_net_capacitance} "0.1501, 0.3" "0.001, 0.01" \
        {"0.11, 0.12" "0.21, 0.22"}] library group
    libread::lookup $library $group $delay_point
} -returnCodes error -result {cell_rise ("probe") at line 9: input_net_transition 0.15 lies outside the table's range 0.1501 to 0.3}

test lookup-past-last-slew {a slew index that ends just short of 0.15 ns fails} -body {
    lassign [probe_table {input_net_transition total_output_net_capacitance} "0.1, 0.1499" "0.001, 0.01" \
        {"0.11, 0.12" "0.21, 0.22"}] library group
    libread::lookup $library $group $delay_point
} -returnCodes error -match glob -result {*input_net_transition 0.15 lies outside the table's range 0.1 to 0.1499}

test lookup-past-first-load {a load index that starts just past 0.005 pF fails} -body {
    lassign [probe_table {input_net_transition total_output_net_capacitance} "0.1, 0.3" "0.0051, 0.01" \
        {"0.11, 0.12" "0.21, 0.22"}] library group
    libread::lookup $library $group $delay_point
} -returnCodes error -match glob -result {*total_output_net_capacitance 0.005 lies outside the table's range 0.0051 to 0.01}

test lookup-past-last-load {a load index that ends just short of 0.005 pF fails} -body {
    lassign [probe_table {input_net_transition total_output_net_capacitance} "0.1, 0.3" "0.001, 0.0049" \
        {"0.11, 0.12" "0.21, 0.22"}] library group
    libread::lookup $library $group $delay_point
} -returnCodes error -match glob -result {*total_output_net_capacitance 0.005 lies outside the table's range 0.001 to 0.0049}

test lookup-past-constrained {a constrained slew index that starts just past 0.15 ns fails} -body {
    lassign [probe_table {related_pin_transition constrained_pin_transition} "0.1, 0.3" "0.1501, 0.3" \
        {"0.11, 0.12" "0.21, 0.22"}] library group
    libread::lookup $library $group {related_pin_transition 0.15 constrained_pin_transition 0.15}
} -returnCodes error -match glob -result {*constrained_pin_transition 0.15 lies outside the table's range 0.1501 to 0.3}

test lookup-one-variable {a table of one variable is read along it} -body {
    lassign [probe_table {input_net_transition} "0.1, 0.3" "" {"0.11, 0.31"}] library group
    format %.3f [libread::lookup $library $group $delay_point]
} -result 0.160

test lookup-unread-variable {a template variable that the lookup is not given fails} -body {
    lassign [probe_table {input_transition_time total_output_net_capacitance} "0.1, 0.3" "0.001, 0.01" \
        {"0.11, 0.12" "0.21, 0.22"}] library group
    libread::lookup $library $group $delay_point
} -returnCodes error -match glob -result {*is indexed by input_transition_time, which the lookup is not given}

test lookup-dimensions {a table of two indices under a template of one variable fails} -body {
    lassign [probe_table {input_net_transition} "0.1, 0.3" "0.001, 0.01" {"0.11, 0.12" "0.21, 0.22"}] library group
    libread::lookup $library $group $delay_point
} -returnCodes error -match glob -result {*has 2 indices, where its template probe names 1 variables}

test lookup-no-template {a table whose template is missing fails} -body {
    liberty [variant no_template.lib hand.lib {
        {lu_table_template ("delay_load_slew")} {lu_table_template ("delay_other")}
    }] hand_edff_1 clock_to_q
} -returnCodes error -match glob -result {*has no lu_table_template ("delay_load_slew") group}

test lookup-outside-command {a table that does not reach the point stops the command with status 1 and no chart} -body {
    set path [variant short_load.lib hand.lib {
        "index_2 (\"0.001, 0.011\");\n                    values (\"0.50, 0.60\""
        "index_2 (\"0.006, 0.011\");\n                    values (\"0.50, 0.60\""
    }]
    set chart [file join $scratch short_load.svg]
    lassign [run_tcl [list $driver -cells hand_edff_1,hand_dff_1 $values $chart tt_025C_1v80=$path]] status output
    list $status [string match "compare: *total_output_net_capacitance 0.005 lies outside*" $output] [file exists $chart]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

test unit-leakage-pw {leakage in 1pW is kept in pW} -body {
    liberty [variant leakage_pw.lib hand.lib {{"1nW"} {"1pW"}}] hand_edff_1 leakage
} -result 0.01

test unit-leakage-uw {leakage in 1uW is turned into pW} -body {
    liberty [variant leakage_uw.lib hand.lib {{"1nW"} {"1uW"}}] hand_edff_1 leakage
} -result 12500.00

test unit-leakage-unknown {a leakage unit that compare does not know fails} -body {
    liberty [variant leakage_nj.lib hand.lib {{"1nW"} {"1nJ"}}] hand_edff_1 leakage
} -returnCodes error -match glob -result {*the leakage_power_unit "1nJ" is not a unit that compare knows}

test unit-time-unknown {a time unit that compare does not know fails} -body {
    liberty [variant time_fs.lib hand.lib {{"1ns"} {"1fs"}}] hand_edff_1
} -returnCodes error -match glob -result {*the time_unit "1fs" is not a unit that compare knows}

test unit-capacitance-unknown {a capacitance unit that compare does not know fails} -body {
    liberty [variant cap_nf.lib hand.lib {{"pf"} {"nf"}}] hand_edff_1
} -returnCodes error -match glob -result {*the capacitive_load_unit "1.000000, nf" is not a unit that compare knows}

test unit-time-missing {a library without a time_unit fails} -body {
    liberty [variant no_time.lib hand.lib {{time_unit : "1ns";} {}}] hand_edff_1
} -returnCodes error -match glob -result {*has no time_unit attribute}

test slew-thresholds {slews measured between 10 % and 90 % fail} -body {
    liberty [variant thresholds.lib hand.lib {
        {slew_lower_threshold_pct_rise : 20.000000;} {slew_lower_threshold_pct_rise : 10.000000;}
        {slew_upper_threshold_pct_rise : 80.000000;} {slew_upper_threshold_pct_rise : 90.000000;}}] hand_edff_1
} -returnCodes error -match glob -result {*the slew_lower_threshold_pct_rise is 10.0 where 20 was expected}

test slew-derate {a slew derate other than 1 fails} -body {
    liberty [variant derate.lib hand.lib {{slew_derate_from_library : 1.000000;} {slew_derate_from_library : 0.5;}}] hand_edff_1
} -returnCodes error -match glob -result {*the slew_derate_from_library is 0.5 where 1 was expected}

test unit-time-scaled {a time unit of 10ps scales the point and the result} -body {
    liberty [variant time_10ps.lib hand_ps.lib {
        {"1ps"} {"10ps"}
        {values ("200, 300", "400, 500")} {values ("20, 30", "40, 50")}
        {values ("250, 450", "350, 550")} {values ("25, 45", "35, 55")}
        {("100, 300")} {("10, 30")}
        {("50, 250")} {("5, 25")}
    }] hand_edff_1 clock_to_q ss_100C_1v60
} -result 340.00

# ----------------------------------------------------------------------------
# Missing and garbled Liberty input
# ----------------------------------------------------------------------------

test liberty-missing-file {a missing Liberty stops the command with status 1} -body {
    run_tcl [list $driver -cells hand_edff_1 $values [file join $scratch missing.svg] \
        tt_025C_1v80=[file join $cases nosuch.lib]]
} -result [list 1 "compare: libread: no Liberty file at [file join $cases nosuch.lib]"]

test liberty-missing-cell {a cell that no Liberty holds fails} -body {
    compare::corner_figures tt_025C_1v80 [list $hand] {hand_edff_1 nokit__sdfxtp_1}
} -returnCodes error -result {no Liberty given for tt_025C_1v80 holds nokit__sdfxtp_1}

test liberty-cell-twice {a cell in two Liberty files of a corner fails} -body {
    compare::corner_figures tt_025C_1v80 [list $hand $hand] {hand_edff_1}
} -returnCodes error -result "hand_edff_1 is in both $hand and $hand"

test liberty-other-corner {a Liberty given for another corner fails} -body {
    compare::corner_figures ss_100C_1v60 [list $hand] {hand_edff_1}
} -returnCodes error -result "$hand: the library is characterised at tt_025C_1v80, not at ss_100C_1v60"

test liberty-no-q {a cell without Q fails} -body {
    liberty [variant no_q.lib hand.lib {{pin ("Q")} {pin ("QN")}}] hand_edff_1
} -returnCodes error -match glob -result {*cell hand_edff_1: cell ("hand_edff_1") at line * has no pin ("Q") group}

test liberty-no-d {a cell without D fails} -body {
    liberty [variant no_d.lib hand.lib {{pin ("D")} {pin ("SCD")}}] hand_dff_1
} -returnCodes error -match glob -result {*has no pin ("D") group}

test liberty-no-clock-arc {a Q without an arc from CLK fails} -body {
    liberty [variant no_arc.lib hand.lib {{timing_type : "rising_edge";} {timing_type : "falling_edge";}}] hand_edff_1
} -returnCodes error -match glob -result {*pin ("Q") at line * has no rising_edge timing group from CLK}

test liberty-no-hold {a DE without a hold arc fails} -body {
    liberty [variant no_hold.lib hand.lib {
        "\"hold_rising\";\n                rise_constraint (\"check_clock_data\") \{\n                    index_1 (\"0.1, 0.3\");\n                    index_2 (\"0.05, 0.25\");\n                    values (\"-0.20"
        "\"non_seq_hold_rising\";\n                rise_constraint (\"check_clock_data\") \{\n                    index_1 (\"0.1, 0.3\");\n                    index_2 (\"0.05, 0.25\");\n                    values (\"-0.20"
    }] hand_edff_1 hold
} -returnCodes error -match glob -result {*pin ("DE") at line * has no hold_rising timing group from CLK}

test liberty-no-table {an arc without its cell_fall table fails} -body {
    liberty [variant no_fall.lib hand.lib {{cell_fall ("delay_load_slew")} {fall_transition ("delay_load_slew")}}] hand_edff_1
} -returnCodes error -match glob -result {*has no cell_fall group}

test liberty-no-constraint {a setup arc without its fall_constraint table fails} -body {
    liberty [variant no_fall_constraint.lib hand.lib {{fall_constraint} {fall_transition}}] hand_dff_1
} -returnCodes error -match glob -result {*has no fall_constraint group}

test liberty-no-leakage {a cell without cell_leakage_power fails} -body {
    liberty [variant no_leakage.lib hand.lib {{cell_leakage_power : 0.012500;} {}}] hand_edff_1 leakage
} -returnCodes error -match glob -result {*has no cell_leakage_power attribute}

test liberty-no-area {a cell without area fails} -body {
    liberty [variant no_area.lib hand.lib {{area : 12.500000;} {}}] hand_dff_1 area
} -returnCodes error -match glob -result {*has no area attribute}

test liberty-garbled-table {a table value that is no number fails} -body {
    liberty [variant garbled_table.lib hand.lib {{"0.25, 0.45"} {"0.25, 0.4x5"}}] hand_edff_1
} -returnCodes error -match glob -result {*holds '0.4x5', which is not a number}

test liberty-garbled-area {an area that is no number fails} -body {
    liberty [variant garbled_area.lib hand.lib {{area : 20.000000;} {area : 20.0.0;}}] hand_edff_1 area
} -returnCodes error -match glob -result {*the area is '20.0.0', which is not a number}

test liberty-garbled-leakage {a leakage that is no number fails} -body {
    liberty [variant garbled_leakage.lib hand.lib {{cell_leakage_power : 0.004000;} {cell_leakage_power : NaN;}}] hand_dff_1 leakage
} -returnCodes error -match glob -result {*the cell_leakage_power is 'NaN', which is not a number}

# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

test bench-read {every row is read, with an empty value for a cell not drawn} -body {
    set figures [values::read_file $values]
    list [dict size $figures] [dict get $figures e_low_hand_edff_1,tt_025C_1v80] \
        [dict get $figures e_low_hand_undrawn_1,tt_025C_1v80]
} -result {14 40.4 {}}

test bench-dash {a cell without DE has an empty e_low_data, and one with DE its own} -body {
    lmap figures [bench {}] {dict get $figures e_low_data}
} -result {45 {}}

test bench-missing-file {missing bench figures fail} -body {
    values::read_file [file join $cases nosuch.csv]
} -returnCodes error -result "the bench figures [file join $cases nosuch.csv] do not exist"

test bench-missing-column {a values.csv without a unit column fails} -body {
    bench {row,where,value,unit,netlist row,where,value,units,netlist}
} -returnCodes error -match glob -result {*has no column unit in its header*}

test bench-missing-row {a missing e_low of an asked cell fails} -body {
    bench {"e_low_hand_edff_1,tt_025C_1v80,40.4,fJ,layout\n" ""}
} -returnCodes error -match glob -result {*holds no e_low_hand_edff_1 at tt_025C_1v80}

test bench-missing-data {a missing e_low_data of a cell with DE fails} -body {
    bench {"e_low_data_hand_edff_1,tt_025C_1v80,45,fJ,layout\n" ""}
} -returnCodes error -match glob -result {*holds no e_low_data_hand_edff_1 at tt_025C_1v80}

test bench-empty {an empty e_high of an asked cell fails} -body {
    bench {e_high_hand_dff_1,tt_025C_1v80,80,fJ e_high_hand_dff_1,tt_025C_1v80,,fJ}
} -returnCodes error -match glob -result {*holds no e_high_hand_dff_1 at tt_025C_1v80}

test bench-data-without-enable {an e_low_data for a cell without DE fails} -body {
    bench {"e_low_hand_dff_1,tt_025C_1v80,30,fJ,layout\n"
           "e_low_hand_dff_1,tt_025C_1v80,30,fJ,layout\ne_low_data_hand_dff_1,tt_025C_1v80,31,fJ,layout\n"}
} -returnCodes error -match glob -result {*gives e_low_data_hand_dff_1 at tt_025C_1v80, but hand_dff_1 has no DE pin}

test bench-garbled {a value that is no number fails} -body {
    bench {,120.5, ,12x0.5,}
} -returnCodes error -match glob -result {*line 2 gives '12x0.5' for e_high_hand_edff_1, which is not a number}

test bench-unit {a value in another unit fails} -body {
    bench {120.5,fJ 120.5,pJ}
} -returnCodes error -match glob -result {*gives e_high_hand_edff_1 in 'pJ' where fJ was expected}

test bench-netlist {a value of the schematic fails} -body {
    bench {120.5,fJ,layout 120.5,fJ,schematic}
} -returnCodes error -match glob -result {*gives e_high_hand_edff_1 on the schematic netlist where the extracted one was expected}

test bench-twice {a row given twice fails} -body {
    bench {"e_low_hand_dff_1,tt_025C_1v80,30,fJ,layout\n"
           "e_low_hand_dff_1,tt_025C_1v80,30,fJ,layout\ne_low_hand_dff_1,tt_025C_1v80,31,fJ,layout\n"}
} -returnCodes error -match glob -result {*gives e_low_hand_dff_1 at tt_025C_1v80 twice}

test bench-fields {a line of too few fields fails} -body {
    bench {"e_high_hand_undrawn_1,tt_025C_1v80,,fJ,layout" "e_high_hand_undrawn_1,tt_025C_1v80,,fJ"}
} -returnCodes error -match glob -result {*line 12 has 4 fields where the header has 5}

test bench-other-cells {a garbled row of a cell not asked for fails too} -body {
    bench {e_high_hand_undrawn_1,tt_025C_1v80,, e_high_hand_undrawn_1,tt_025C_1v80,x1,}
} -returnCodes error -match glob -result {*gives 'x1' for e_high_hand_undrawn_1, which is not a number}

# ----------------------------------------------------------------------------
# Tables and chart
# ----------------------------------------------------------------------------

test grid-form {a grid table has a double rule under its header} -body {
    compare::grid {{Cell Area} {a_1 1.00}}
} -result {+------+------+
| Cell | Area |
+======+======+
| a_1  | 1.00 |
+------+------+}

test rounded-negative-zero {a figure that rounds to zero is printed without a sign} -body {
    list [compare::rounded -0.4 0] [compare::rounded -0.6 0] [compare::rounded -0.04 1]
} -result {0 -1 0.0}

test tick-steps {the tick step covers the greatest figure in at most eight steps} -body {
    lmap top {155.8 100 16 9 0.7} {compare::tick_step $top 8}
} -result {20.0 20.0 2.0 2.0 0.1}

set chart_cells {acf_sedff_gated_1 sky130_fd_sc_hd__sdfxtp_1}
set chart_figures [dict create \
    tt_025C_1v80 [dict create acf_sedff_gated_1 {e_low 10 e_high 100} sky130_fd_sc_hd__sdfxtp_1 {e_low 50 e_high 80}] \
    ss_100C_1v60 [dict create acf_sedff_gated_1 {e_low 8 e_high 90} sky130_fd_sc_hd__sdfxtp_1 {e_low 40 e_high 70}]]

# The axis runs to 100 fJ in steps of 20 over 220 units of height.
test chart-bars {each cell has an e_low and an e_high bar at each corner, to scale} -body {
    set svg [compare::chart $chart_figures {tt_025C_1v80 ss_100C_1v60} $chart_cells caption]
    set heights {}
    foreach {match figure height} [regexp -all -inline {<rect class="(e_\w+)" [^>]* height="([0-9.]+)"} $svg] {
        lappend heights $figure $height
    }
    set heights
} -result {e_low 22.0 e_high 220.0 e_low 110.0 e_high 176.0 e_low 17.6 e_high 198.0 e_low 88.0 e_high 154.0}

test chart-ticks {the axis is labelled from 0 to 100 fJ in steps of 20} -body {
    set svg [compare::chart $chart_figures {tt_025C_1v80} $chart_cells caption]
    lmap {match label} [regexp -all -inline {text-anchor="end">([0-9.]+)<} $svg] {set label}
} -result {0 20 40 60 80 100}

test chart-names {cell names are printed without the kit's prefix} -body {
    set svg [compare::chart $chart_figures {tt_025C_1v80} $chart_cells caption]
    list [regexp {>acf_sedff_gated_1</text>} $svg] [regexp {>sdfxtp_1</text>} $svg] \
         [regexp {>sky130_fd_sc_hd__sdfxtp_1</text>} $svg] [regexp {Energy \(fJ\)} $svg]
} -result {1 1 0 1}

test chart-caption {the caption is carried, escaped, in the desc and in a text line} -body {
    set svg [compare::chart $chart_figures {tt_025C_1v80} $chart_cells {make compare <a & b> on "e028d61"}]
    list [regexp {<desc>make compare &lt;a &amp; b&gt; on &quot;e028d61&quot;</desc>} $svg] \
         [regexp {>make compare &lt;a &amp; b&gt; on &quot;e028d61&quot;</text>} $svg]
} -result {1 1}

test chart-caption-wrapped {a long caption is broken at spaces, with a longer word on its own line} -body {
    list [compare::wrap "make compare on e028d61" 12] [compare::wrap "a /very/long/path b" 6] [compare::wrap "" 10]
} -result {{{make compare} {on e028d61}} {a /very/long/path b} {}}

test chart-negative {a negative energy fails} -body {
    set figures $chart_figures
    dict set figures tt_025C_1v80 acf_sedff_gated_1 e_low -1
    compare::chart $figures {tt_025C_1v80} $chart_cells caption
} -returnCodes error -result {e_low of acf_sedff_gated_1 at tt_025C_1v80 is -1 fJ, and the chart takes no negative energy}

test chart-written {the command writes the chart with its caption} -body {
    set chart [file join $scratch written.svg]
    lassign [run_tcl [list $driver -cells hand_edff_1,hand_dff_1 -caption "make compare on e028d61" \
        $values $chart tt_025C_1v80=$hand]] status output
    set svg [read_text $chart]
    list $status [regexp {<desc>make compare on e028d61</desc>} $svg] [regexp -all {<rect class=} $svg] \
         [string match "*</svg>\n" $svg]
} -result {0 1 4 1}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test command-usage {a call without three arguments fails with the usage} -body {
    lassign [run_tcl [list $driver $values [file join $scratch usage.svg]]] status output
    list $status [string match "usage: *" $output]
} -result {2 1}

test command-unknown-option {an unknown option fails with the usage} -body {
    lassign [run_tcl [list $driver -cell hand_edff_1 $values [file join $scratch usage.svg] tt_025C_1v80=$hand]] status output
    list $status [string match "usage: *" $output]
} -result {2 1}

test command-bad-corner {a corner of no known form fails} -body {
    run_tcl [list $driver $values [file join $scratch bad.svg] tt_25C_1v8=$hand]
} -result {1 {compare: 'tt_25C_1v8' is not a corner name such as tt_025C_1v80}}

test command-no-equals {a corner argument without its Liberty fails} -body {
    run_tcl [list $driver $values [file join $scratch bad.svg] $hand]
} -result [list 1 "compare: '$hand' is not of the form CORNER=LIBERTY\[,LIBERTY...\]"]

test command-corner-twice {a corner given twice fails} -body {
    run_tcl [list $driver $values [file join $scratch bad.svg] tt_025C_1v80=$hand tt_025C_1v80=$hand]
} -result {1 {compare: tt_025C_1v80 is given twice}}

test command-cell-twice {a cell asked for twice fails} -body {
    run_tcl [list $driver -cells hand_dff_1,hand_dff_1 $values [file join $scratch bad.svg] tt_025C_1v80=$hand]
} -result {1 {compare: the cell list 'hand_dff_1,hand_dff_1' names a cell twice}}

test command-missing-bench {missing bench figures stop the command with status 1} -body {
    run_tcl [list $driver -cells hand_dff_1 [file join $cases nosuch.csv] [file join $scratch bad.svg] tt_025C_1v80=$hand]
} -result [list 1 "compare: the bench figures [file join $cases nosuch.csv] do not exist"]

# ----------------------------------------------------------------------------
# Real Liberty
# ----------------------------------------------------------------------------

# The acf Liberty of lib/ and the kit's, with round bench figures of
# kit.csv. The kit's sdfxtp_1 row is fixed by the kit alone.
test real-run {the five cells are compared on the real Liberty at both corners} -body {
    set chart [file join $scratch real.svg]
    lassign [run_tcl [list $driver -caption real [file join $cases kit.csv] $chart \
        tt_025C_1v80=[file join $root lib acf__tt_025C_1v80.lib],[file join $kit sky130_fd_sc_hd__tt_025C_1v80.lib] \
        ss_100C_1v60=[file join $root lib acf__ss_100C_1v60.lib],[file join $kit sky130_fd_sc_hd__ss_100C_1v60.lib]]] \
        status output
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^\| (acf|sky130)} $line]} {
            lappend rows [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        }
    }
    list $status [llength $rows] [lindex $rows 2] [lindex $rows 0 3] [regexp -all {<rect class=} [read_text $chart]]
} -result {0 10 {sky130_fd_sc_hd__sdfxtp_1 90.0 45.0 - 353 226 -86 9.6 26.28} 50.0 20}

cleanupTests
