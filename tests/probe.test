# ============================================================================
# probe.test  Liberty limit probes of a cell in ngspice
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set driver    [file join $root bench probe.tcl]
set schematic [file join $root cells sedff_gated acf_sedff_gated_1.cdl]
set scratch   [file join $root build tests probe]
set cases     [file join $root tests cases probe_unit]
set real_case [file join $root tests cases probe gated_sce_fall_de_low.txt]
set liberty   [file join $cases unit.lib]
set generous  [file join $cases generous.lib]
set short     [file join $cases short.lib]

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
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The schematic in the form ngspice simulates, with the kit's device names
proc schematic_netlist {path} {
    global schematic
    set lines {}
    foreach line [split [read_text $schematic] \n] {
        if {[regexp {^M\S+\s} $line]} {
            set line [regsub {\m(nfet_01v8|pfet_01v8_hvt)\M} "X$line" {sky130_fd_pr__\1}]
        }
        lappend lines $line
    }
    write_text $path [join $lines \n]
}

# Returns the exit status and everything printed.
proc run_tcl {arguments} {
    set pipe [open |[list [info nameofexecutable] {*}$arguments 2>@1] r]
    return [finish $pipe]
}

proc finish {pipe} {
    set output [string trimright [read $pipe]]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $output]
}

# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

set base [dict create \
    cell   acf_sedff_gated_1 \
    limit  {setup SCE fall} \
    point  {0.01 0.01} \
    margin 0.005 \
    first  {DE 1 D Q SCD Q} \
    states {{DE 0 D !Q SCD !Q} {DE 0 D !Q SCD Q}}]

set width_base [dict replace $base \
    limit  {width low} \
    point  0.01 \
    first  {DE 1 D Q SCD Q SCE 0} \
    states {{DE 0 D !Q SCD !Q SCE 0}}]

proc case_path {name} {
    global scratch
    file join $scratch cases $name.txt
}

# One "key value" line for each key of case, then the extra lines
proc write_case {name case {extra {}}} {
    set lines [list "# $name"]
    dict for {key value} $case {
        lappend lines [list $key $value]
    }
    write_text [case_path $name] [join [concat $lines $extra] \n]\n
}

# The message that refuses the case, without its path
proc refusal {name case {extra {}}} {
    set path [write_case $name $case $extra]
    if {![catch {probe::read_case $path} message]} {
        return "accepted"
    }
    return [string map [list "$path: " ""] $message]
}

test probe-case-good {the real case file is read with its comments left out} -body {
    probe::read_case $real_case
} -result {name gated_sce_fall_de_low cell acf_sedff_gated_1 limit {setup SCE fall} point {0.01 0.01} margin 0.005 first {DE 1 D Q SCD Q} states {{DE 0 D !Q SCD !Q} {DE 0 D !Q SCD Q}}}

test probe-case-width {a low width case holds one slew and every data pin} -body {
    dict get [probe::read_case [write_case width $width_base]] limit
} -result {width low}

test probe-case-margin-zero {a margin of zero is accepted} -body {
    refusal margin_zero [dict replace $base margin 0]
} -result accepted

test probe-case-missing {a missing case file fails} -body {
    probe::read_case [case_path nosuch]
} -returnCodes error -result "no probe case at [case_path nosuch]"

test probe-case-missing-key {a case without its margin fails, with the path in the message} -body {
    probe::read_case [write_case no_margin [dict remove $base margin]]
} -returnCodes error -result "[case_path no_margin]: no margin"

test probe-case-unknown-key {a key the probe does not know fails} -body {
    refusal unknown_key $base {"load 5e-15"}
} -result {unknown key 'load'}

test probe-case-twice {a key given twice fails} -body {
    refusal twice $base {"point {0.5 0.5}"}
} -result {point is given twice}

test probe-case-odd {a key without its value fails} -body {
    refusal odd $base {"margin"}
} -result {the case is not a list of key and value pairs}

set open_brace "point \{0.01 0.01"

test probe-case-unbalanced {a case with an open brace fails} -body {
    refusal unbalanced [dict remove $base point] [list $open_brace]
} -result {the case is not a list of key and value pairs}

test probe-case-cell {a cell of no known family fails} -body {
    refusal cell [dict replace $base cell acf_nand2_1]
} -result {no family is known for the cell 'acf_nand2_1'}

# ----------------------------------------------------------------------------
# Limits and points
# ----------------------------------------------------------------------------

test probe-case-limit-kind {a limit other than setup, hold or width fails} -body {
    refusal recovery [dict replace $base limit {recovery SCE fall}]
} -result {the limit 'recovery SCE fall' is not a setup, hold or width}

test probe-case-limit-clock {CLK as the constrained pin fails} -body {
    refusal clock_pin [dict replace $base limit {setup CLK rise}]
} -result {the limit 'setup CLK rise' is not {setup|hold PIN rise|fall} for a data pin of the cell}

test probe-case-limit-pin {a pin the cell lacks fails} -body {
    refusal no_pin [dict replace $base limit {hold SCN fall}]
} -result {the limit 'hold SCN fall' is not {setup|hold PIN rise|fall} for a data pin of the cell}

test probe-case-limit-edge {an edge other than rise or fall fails} -body {
    refusal edge [dict replace $base limit {setup SCE high}]
} -result {the limit 'setup SCE high' is not {setup|hold PIN rise|fall} for a data pin of the cell}

test probe-case-limit-level {a width other than high or low fails} -body {
    refusal level [dict replace $width_base limit {width half}]
} -result {the limit 'width half' is not {width high|low}}

test probe-case-point-short {a setup point with one slew fails} -body {
    refusal point_short [dict replace $base point 0.01]
} -result {the point '0.01' must hold 2 slews}

test probe-case-point-long {a width point with two slews fails} -body {
    refusal point_long [dict replace $width_base point {0.01 0.01}]
} -result {the point '0.01 0.01' must hold 1 slews}

test probe-case-slew-garbled {a slew that is no number fails} -body {
    refusal slew_garbled [dict replace $base point {0.01 fast}]
} -result {the slew 'fast' is not a number}

test probe-case-slew-zero {a slew of zero fails} -body {
    refusal slew_zero [dict replace $base point {0 0.01}]
} -result {the slew 0 is not positive}

test probe-case-slew-negative {a negative slew fails} -body {
    refusal slew_negative [dict replace $base point {0.01 -0.01}]
} -result {the slew -0.01 is not positive}

test probe-case-slew-nan {a slew of NaN fails} -body {
    refusal slew_nan [dict replace $base point {0.01 NaN}]
} -result {the slew 'NaN' is not a number}

test probe-case-margin-garbled {a margin with a unit fails} -body {
    refusal margin_garbled [dict replace $base margin 5ps]
} -result {the margin '5ps' is not a number}

test probe-case-margin-negative {a margin just below zero fails} -body {
    refusal margin_negative [dict replace $base margin -0.001]
} -result {the margin -0.001 is negative}

test probe-case-margin-nan {a margin of NaN fails} -body {
    refusal margin_nan [dict replace $base margin NaN]
} -result {the margin 'NaN' is not a number}

# ----------------------------------------------------------------------------
# States and the first edge
# ----------------------------------------------------------------------------

test probe-case-state-missing-pin {a state without SCD fails} -body {
    refusal state_short [dict replace $base states {{DE 0 D !Q}}]
} -result {the state 'DE 0 D !Q' must give each of D DE SCD once}

test probe-case-state-moving-pin {a state that also sets the moving pin fails} -body {
    refusal state_moving [dict replace $base states {{DE 0 D !Q SCD Q SCE 0}}]
} -result {the state 'DE 0 D !Q SCD Q SCE 0' must give each of D DE SCD once}

test probe-case-state-twice {a state that gives DE twice fails} -body {
    refusal state_twice [dict replace $base states {{DE 0 DE 1 D !Q SCD Q}}]
} -result {the state 'DE 0 DE 1 D !Q SCD Q' must give each of D DE SCD once}

test probe-case-state-odd {a state without the level of its last pin fails} -body {
    refusal state_odd [dict replace $base states {{DE 0 D !Q SCD}}]
} -result {the state 'DE 0 D !Q SCD' is not a list of pins and levels}

test probe-case-state-level {a state with a level other than 0 1 Q !Q fails} -body {
    refusal state_level [dict replace $base states {{DE 0 D !Q SCD x}}]
} -result {the state gives SCD the level 'x', not 0, 1, Q or !Q}

test probe-case-first-missing-pin {a first edge without D fails} -body {
    refusal first_short [dict replace $base first {DE 1 SCD Q}]
} -result {the first edge 'DE 1 SCD Q' must give each of D DE SCD once}

test probe-case-first-level {a first edge with a level other than 0 1 Q !Q fails} -body {
    refusal first_level [dict replace $base first {DE 1 D Qb SCD Q}]
} -result {the first edge gives D the level 'Qb', not 0, 1, Q or !Q}

test probe-case-no-states {a case without states fails} -body {
    refusal no_states [dict replace $base states {}]
} -result {no states}

test probe-case-first-wrong-bit {a first edge that stores !Q fails} -body {
    refusal first_wrong [dict replace $base first {DE 0 D Q SCD !Q}]
} -result {the first edge 'DE 0 D Q SCD !Q' does not store Q = 0 from Q = 0}

test probe-case-first-keeps {a first edge that keeps the old Q fails} -body {
    refusal first_keeps [dict replace $base limit {setup SCE rise} first {DE 0 D Q SCD Q}]
} -result {the first edge 'DE 0 D Q SCD Q' does not store Q = 0 from Q = 1}

# SCE sits at its level before the fall when the first edge comes, so the
# scan path loads SCD and the same first edge stores Q after all.
test probe-case-first-scan {a first edge with DE low stores SCD while SCE is high} -body {
    refusal first_scan [dict replace $base first {DE 0 D Q SCD Q}]
} -result accepted

test probe-case-first-width {the first edge of a width case must store Q too} -body {
    refusal first_width [dict replace $width_base first {DE 0 D Q SCD Q SCE 0}]
} -result {the first edge 'DE 0 D Q SCD Q SCE 0' does not store Q = 0 from Q = 1}

# ----------------------------------------------------------------------------
# Liberty limits
# ----------------------------------------------------------------------------

proc limit {limit point {path ""} {cell acf_sedff_gated_1}} {
    global liberty
    if {$path eq ""} {
        set path $liberty
    }
    format %.6f [probe::liberty_limit $path [dict create cell $cell limit $limit point $point]]
}

test probe-liberty-setup-grid {a setup fall is read at a grid point} -body {
    limit {setup SCE fall} {0.5 1.5}
} -result 0.620000

test probe-liberty-setup-axes {the clock slew indexes rows and the SCE slew columns} -body {
    list [limit {setup SCE fall} {0.01 0.5}] [limit {setup SCE fall} {0.5 0.01}]
} -result {0.300000 0.260000}

test probe-liberty-setup-between {a setup fall between grid points is interpolated} -body {
    limit {setup SCE fall} {0.108 0.75}
} -result 0.368000

test probe-liberty-setup-rise {a setup rise is read from rise_constraint} -body {
    limit {setup SCE rise} {0.01 0.01}
} -result 0.110000

test probe-liberty-hold {a hold fall is read from the hold group} -body {
    list [limit {hold SCE fall} {0.01 0.01}] [limit {hold SCE rise} {1.5 1.5}]
} -result {-0.150000 0.045000}

test probe-liberty-width-high {a high width is read from rise_constraint} -body {
    limit {width high} 0.01
} -result 0.210000

test probe-liberty-width-low {a low width is read from fall_constraint} -body {
    list [limit {width low} 0.01] [limit {width low} 1.0]
} -result {0.460000 1.040000}

test probe-liberty-outside {a point beyond the table fails} -body {
    limit {setup SCE fall} {2.0 0.01}
} -returnCodes error -match glob -result {*related_pin_transition 2.0 lies outside the table's range*}

test probe-liberty-missing {a missing Liberty fails} -body {
    limit {setup SCE fall} {0.01 0.01} [file join $cases nosuch.lib]
} -returnCodes error -result "the Liberty [file join $cases nosuch.lib] does not exist"

test probe-liberty-cell {a Liberty without the cell fails} -body {
    limit {setup SCE fall} {0.01 0.01} $liberty acf_sedff_recirc_1
} -returnCodes error -result {library "acf__probe_unit" has no cell "acf_sedff_recirc_1"}

test probe-liberty-no-setup {a pin with a hold group and no setup group fails} -body {
    limit {setup DE fall} {0.01 0.01}
} -returnCodes error -result "pin DE of acf_sedff_gated_1 in $liberty has 0 setup_rising groups"

test probe-liberty-no-pin {a pin absent from the cell fails} -body {
    limit {setup D fall} {0.01 0.01}
} -returnCodes error -match glob -result {*has no pin ("D") group}

test probe-liberty-two-setups {a pin with two setup groups fails} -body {
    limit {setup SCD fall} {0.01 0.01}
} -returnCodes error -result "pin SCD of acf_sedff_gated_1 in $liberty has 2 setup_rising groups"

test probe-liberty-unit {a Liberty in picoseconds fails} -body {
    limit {setup SCE fall} {0.01 0.01} [file join $cases picoseconds.lib]
} -returnCodes error -result "[file join $cases picoseconds.lib] gives its times in 1ps, where 1ns was expected"

test probe-liberty-garbled {a table value that is no number fails} -body {
    limit {setup SCE fall} {0.01 0.01} [file join $cases garbled.lib]
} -returnCodes error -match glob -result {*holds '0.5OOOOO', which is not a number}

test probe-liberty-end-to-end {the two Liberty files of the runs give their values} -body {
    list [limit {setup SCE fall} {0.01 0.01} $generous] [limit {setup SCE fall} {0.01 0.01} $short]
} -result {0.500000 -0.300000}

# ----------------------------------------------------------------------------
# Levels and expected bits
# ----------------------------------------------------------------------------

set description [cells::describe acf_sedff_gated_1]

proc probe_case {limit args} {
    dict merge [dict create name unit cell acf_sedff_gated_1 limit $limit point {0.01 0.01} margin 0.005 \
        first {DE 1 D Q SCD Q} states {{DE 0 D !Q SCD !Q}}] $args
}

set setup_fall [probe_case {setup SCE fall}]
set hold_fall  [probe_case {hold SCE fall}]
set setup_rise [probe_case {setup SCE rise}]
set hold_rise  [probe_case {hold SCE rise}]
set width_low  [probe_case {width low} point 0.01 first {DE 1 D Q SCD Q SCE 0}]
set width_high [probe_case {width high} point 0.01 first {DE 1 D Q SCD Q SCE 0}]

test probe-levels {a setup captures the level after the edge and a hold the level before} -body {
    lmap case [list $setup_fall $hold_fall $setup_rise $hold_rise] {
        lmap which {before after captured} {probe::levels $case $which}
    }
} -result {{1 0 0} {1 0 1} {0 1 1} {0 1 0}}

test probe-levels-unknown {an unknown level fails} -body {
    probe::levels $setup_fall during
} -returnCodes error -result {levels: unknown 'during'}

test probe-expected-setup-holds {SCE falling ahead of its setup with DE low keeps Q} -body {
    lmap q0 {0 1} {probe::expected $description $setup_fall {DE 0 D !Q SCD !Q} $q0}
} -result {0 1}

test probe-expected-hold-toggles {SCE falling after its hold loads SCD, which toggles Q} -body {
    lmap q0 {0 1} {probe::expected $description $hold_fall {DE 0 D !Q SCD !Q} $q0}
} -result {1 0}

test probe-expected-setup-loads-d {SCE falling ahead of its setup with DE high loads D} -body {
    lmap q0 {0 1} {probe::expected $description $setup_fall {DE 1 D !Q SCD Q} $q0}
} -result {1 0}

test probe-expected-width {a width stores the bit of the state as it stands} -body {
    list [lmap q0 {0 1} {probe::expected $description $width_low {DE 1 D !Q SCD Q SCE 0} $q0}] \
         [lmap q0 {0 1} {probe::expected $description $width_high {DE 0 D !Q SCD !Q SCE 1} $q0}]
} -result {{1 0} {1 0}}

# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------

test probe-schedule-setup {SCE falls the offset ahead of the edge, after the state} -body {
    lassign [probe::schedule $description $setup_fall {DE 0 D !Q SCD !Q} 0 0.25] waves edge stop
    list [dict get $waves CLK] [dict get $waves SCE] [dict get $waves DE] [dict get $waves D] [dict get $waves SCD] $edge $stop
} -result {{0 {{2.0 1 0.01} {6.0 0 0.01} {10.0 1 0.01}}} {1 {{9.75 0 0.01}}} {1 {{7.0 0 0.05}}} {0 {{7.0 1 0.05}}} {0 {{7.0 1 0.05}}} 10.0 16.0}

test probe-schedule-hold {SCE falls the offset after the edge} -body {
    lassign [probe::schedule $description $hold_fall {DE 0 D !Q SCD !Q} 0 0.25] waves edge stop
    list [dict get $waves CLK] [dict get $waves SCE] $edge $stop
} -result {{0 {{2.0 1 0.01} {6.0 0 0.01} {10.0 1 0.01}}} {1 {{10.25 0 0.01}}} 10.0 16.0}

test probe-schedule-steady-pins {pins whose level the state keeps do not move} -body {
    lassign [probe::schedule $description $setup_fall {DE 0 D Q SCD !Q} 1 0.25] waves
    list [dict get $waves DE] [dict get $waves D] [dict get $waves SCD]
} -result {{1 {{7.0 0 0.05}}} {1 {}} {1 {{7.0 0 0.05}}}}

test probe-schedule-width-low {a low width has CLK rise the offset after it falls, with the state taken while CLK is high} -body {
    lassign [probe::schedule $description $width_low {DE 0 D !Q SCD !Q SCE 0} 0 0.5] waves edge stop
    list [dict get $waves CLK] [dict get $waves DE] [dict get $waves SCE] $edge $stop
} -result {{0 {{2.0 1 0.01} {6.0 0 0.01} {6.5 1 0.01}}} {1 {{3.0 0 0.05}}} {0 {}} 6.5 12.5}

test probe-schedule-width-high {a high width has CLK fall the offset after the edge} -body {
    lassign [probe::schedule $description $width_high {DE 0 D !Q SCD !Q SCE 0} 0 0.5] waves edge stop
    list [dict get $waves CLK] [dict get $waves DE] $edge $stop
} -result {{0 {{2.0 1 0.01} {6.0 0 0.01} {10.0 1 0.01} {10.5 0 0.01}}} {1 {{7.0 0 0.05}}} 10.0 16.0}

test probe-schedule-setup-inside {a setup offset whose ramp starts just after the state is taken is kept} -body {
    lassign [probe::schedule $description $setup_fall {DE 0 D !Q SCD !Q} 0 2.99] waves
    format %.3f [lindex [dict get $waves SCE] 1 0 0]
} -result 7.010

test probe-schedule-setup-early {a setup offset whose ramp starts before the state is taken fails} -body {
    probe::schedule $description $setup_fall {DE 0 D !Q SCD !Q} 0 3.0
} -returnCodes error -result {SCE would start to move at 6.992 ns, before the state is taken at 7.000 ns}

# The reference of a setup moves SCE as early as the schedule allows: its
# ramp starts exactly when the state is taken.
test probe-reference-setup {the reference of a setup moves SCE with the state} -body {
    lassign [probe::reference_schedule $description $setup_fall {DE 0 D !Q SCD !Q} 0] waves edge stop
    list [format %.4f [lindex [dict get $waves SCE] 1 0 0]] [dict get $waves DE] $edge $stop
} -result {7.0083 {1 {{7.0 0 0.05}}} 10.0 16.0}

test probe-reference-setup-grid {the reference of a setup is built at every SCE slew of the grid} -body {
    lmap slew {0.01 0.5 1.5} {
        set case [dict replace $setup_fall point [list 0.01 $slew]]
        if {[catch {probe::reference_schedule $description $case {DE 0 D !Q SCD !Q} 0} result]} {
            set result
        } else {
            format %.4f [lindex [dict get [lindex $result 0] SCE] 1 0 0]
        }
    }
} -result {7.0083 7.4167 8.2500}

test probe-reference-hold {the reference of a hold never moves SCE} -body {
    lassign [probe::reference_schedule $description $hold_fall {DE 0 D !Q SCD !Q} 0] waves edge stop
    list [dict get $waves SCE] [dict get $waves DE] $edge $stop
} -result {{1 {}} {1 {{7.0 0 0.05}}} 10.0 16.0}

test probe-reference-width {the reference of a width lasts a whole phase} -body {
    lassign [probe::reference_schedule $description $width_low {DE 0 D !Q SCD !Q SCE 0} 0] low low_edge
    lassign [probe::reference_schedule $description $width_high {DE 0 D !Q SCD !Q SCE 0} 0] high high_edge
    list [dict get $low CLK] $low_edge [dict get $high CLK] $high_edge
} -result {{0 {{2.0 1 0.01} {6.0 0 0.01} {10.0 1 0.01}}} 10.0 {0 {{2.0 1 0.01} {6.0 0 0.01} {10.0 1 0.01} {14.0 0 0.01}}} 10.0}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

test probe-measures-hold {a held bit is measured without a delay} -body {
    set measures [probe::measures 10.0 16.0 "" 1.8 0.01]
    list [dict keys $measures] [dict get $measures start] [dict get $measures late] [dict get $measures low]
} -result {{start late low high} {find v(q) at=9.94167e-09} {find v(q) at=1.59e-08} {min v(q) from=9.8e-09 to=1.6e-08}}

test probe-measures-toggle {a toggle is timed from CLK rising to Q crossing half VDD} -body {
    dict get [probe::measures 10.0 16.0 fall 1.8 0.01] delay
} -result {trig v(clk) val=0.9 td=9.9e-09 rise=1 targ v(q) val=0.9 td=9.9e-09 fall=1}

test probe-measured-good {the results become a bit, the extremes and a delay in ns} -body {
    set measured [probe::measured {start 0.001 late 1.795 low -0.01 high 1.81 delay 3.1e-10} 0 1.8]
    list [dict get $measured bit] [dict get $measured low] [dict get $measured high] [format %.3f [dict get $measured delay]]
} -result {1 -0.01 1.81 0.310}

test probe-measured-no-delay {results without a delay give none} -body {
    dict keys [probe::measured {start 1.79 late 1.795 low 1.7 high 1.8} 1 1.8]
} -result {bit low high}

test probe-measured-missing {results without the late level fail} -body {
    probe::measured {start 0.001 low 0.0 high 0.1} 0 1.8
} -returnCodes error -result {ngspice did not measure late}

test probe-measured-rail-inside {Q just inside 10 % of a rail before the edge is accepted} -body {
    list [dict get [probe::measured {start 0.179 late 0.0 low 0.0 high 0.2} 0 1.8] bit] \
         [dict get [probe::measured {start 1.621 late 1.8 low 1.6 high 1.8} 1 1.8] bit]
} -result {0 1}

test probe-measured-between {Q just outside 10 % of the low rail before the edge fails} -body {
    probe::measured {start 0.181 late 0.0 low 0.0 high 0.2} 0 1.8
} -returnCodes error -result {Q was at 0.181 V, between the rails, before the edge under test}

test probe-measured-between-high {Q just outside 10 % of the high rail before the edge fails} -body {
    probe::measured {start 1.619 late 1.8 low 1.6 high 1.8} 1 1.8
} -returnCodes error -result {Q was at 1.619 V, between the rails, before the edge under test}

test probe-measured-wrong-rail {Q at the other rail before the edge fails, for either stored bit} -body {
    list [catch {probe::measured {start 1.79 late 1.8 low 1.7 high 1.8} 0 1.8} zero] $zero \
         [catch {probe::measured {start 0.01 late 0.0 low 0.0 high 0.1} 1 1.8} one] $one
} -result {1 {the first edge did not store Q = 0} 1 {the first edge did not store Q = 1}}

# ----------------------------------------------------------------------------
# Judgement, at 1.8 V
# ----------------------------------------------------------------------------

# Each held bit carries the other extreme at a full swing, so that the
# wrong extreme would fail.
test probe-judge-hold-zero-inside {a held 0 that rises just under 10 % passes} -body {
    probe::judge {bit 0 low 0.0 high 0.179} 0 0 1.0 1.8
} -result {1 {Q held 0, moved 9.9 % of VDD}}

test probe-judge-hold-zero-outside {a held 0 that rises just over 10 % fails} -body {
    probe::judge {bit 0 low 0.0 high 0.181} 0 0 1.0 1.8
} -result {0 {Q held 0, moved 10.1 % of VDD}}

test probe-judge-hold-one-inside {a held 1 that falls just under 10 % passes} -body {
    probe::judge {bit 1 low 1.621 high 1.8} 1 1 1.0 1.8
} -result {1 {Q held 1, moved 9.9 % of VDD}}

test probe-judge-hold-one-outside {a held 1 that falls just over 10 % fails} -body {
    probe::judge {bit 1 low 1.619 high 1.8} 1 1 1.0 1.8
} -result {0 {Q held 1, moved 10.1 % of VDD}}

test probe-judge-pushout-inside {a clock-to-Q just under 1.10 times the reference passes} -body {
    probe::judge {bit 1 low 0.0 high 1.8 delay 0.329} 1 0 0.300 1.8
} -result {1 {clock-to-Q 0.329 ns against 0.300 ns, +9.7 %}}

test probe-judge-pushout-outside {a clock-to-Q just over 1.10 times the reference fails} -body {
    probe::judge {bit 0 low 0.0 high 1.8 delay 0.331} 0 1 0.300 1.8
} -result {0 {clock-to-Q 0.331 ns against 0.300 ns, +10.3 %}}

test probe-judge-wrong-bit {a wrong bit fails, whether Q was to hold or to toggle} -body {
    list [probe::judge {bit 1 low 0.0 high 1.8} 0 0 1.0 1.8] \
         [probe::judge {bit 0 low 0.0 high 0.01 delay 0.3} 1 0 0.300 1.8]
} -result {{0 {Q stored 1 where 0 was expected}} {0 {Q stored 0 where 1 was expected}}}

test probe-judge-no-delay {a toggle without a delay fails} -body {
    probe::judge {bit 1 low 0.0 high 1.8} 1 0 0.300 1.8
} -result {0 {Q never crossed 50 %}}

# ----------------------------------------------------------------------------
# Deck and report
# ----------------------------------------------------------------------------

test probe-deck {the deck places the cell with its ports and a load on Q} -body {
    set path [file join $scratch deck deck.sp]
    file mkdir [file dirname $path]
    probe::write_deck $path $description [cells::corner tt_025C_1v80] /netlists/cell.spice /models/sky130.lib.spice
    set lines [split [read_text $path] \n]
    list [lindex $lines 0] [lindex $lines 1] [lsearch -inline $lines x1*] [lsearch -inline $lines cload*] \
         [llength [lsearch -all $lines {v* pwl(0 0 1 0)}]]
} -result {{* acf_sedff_gated_1 Liberty probes at tt_025C_1v80} {.lib "/models/sky130.lib.spice" tt} {x1 clk d de scd sce vgnd vnb vpb vpwr q acf_sedff_gated_1} {cload q 0 5e-15} 5}

test probe-describe {a run is named by its case, stored bit, state and offset} -body {
    probe::describe_run $setup_fall {DE 0 D !Q SCD !Q} 0 0.5 0.505
} -result {unit q0=0 DE=0 D=1 SCD=1: SCE falls 0.505 ns before CLK (setup 0.500 + 0.005)}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set netlists [file join $scratch netlists]
schematic_netlist [file join $netlists acf_sedff_gated_1.spice]

test probe-usage {a call without a case fails} -body {
    lassign [run_tcl [list $driver $netlists tt_025C_1v80 $generous [file join $scratch usage]]] status output
    list $status [string match "usage: *" $output]
} -result {2 1}

test probe-bad-corner {an unknown corner fails} -body {
    run_tcl [list $driver $netlists tt_25C_1v8 $generous [file join $scratch corner] $real_case]
} -result {1 {probe: 'tt_25C_1v8' is not a corner name such as tt_025C_1v80}}

test probe-missing-case {a missing case file fails} -body {
    run_tcl [list $driver $netlists tt_025C_1v80 $generous [file join $scratch missing] [case_path nosuch]]
} -result [list 1 "probe: no probe case at [case_path nosuch]"]

test probe-missing-netlist {a netlist folder without the cell fails before ngspice starts} -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    run_tcl [list $driver $empty tt_025C_1v80 $generous [file join $scratch no_netlist] $real_case]
} -result [list 1 "probe: the netlist [file join $scratch empty acf_sedff_gated_1.spice] does not exist"]

test probe-no-kit {a run without PDK_ROOT fails} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    run_tcl [list $driver $netlists tt_025C_1v80 $generous [file join $scratch no_kit] $real_case]
} -cleanup {
    array set ::env $saved
} -result {1 {probe: PDK_ROOT is not set}}

# ----------------------------------------------------------------------------
# Runs on the schematic at tt
# ----------------------------------------------------------------------------

test probe-kit {the kit's combined models are found through PDK_ROOT} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file isfile [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
} -result 1

# The two runs go side by side, each an ngspice process on one core.
proc start {liberty folder} {
    global driver netlists scratch real_case
    open |[list [info nameofexecutable] $driver $netlists tt_025C_1v80 $liberty [file join $scratch $folder] $real_case 2>@1] r
}

set generous_pipe [start $generous generous_run]
set short_pipe    [start $short short_run]
lassign [finish $generous_pipe] generous_status generous_output
lassign [finish $short_pipe] short_status short_output

test probe-run-generous {every run passes with SCE falling well ahead of its setup} -body {
    list $generous_status [llength [regexp -all -inline -line {^PASS  } $generous_output]] \
        [regexp {^probe tt_025C_1v80: 4 runs, 0 failed, \S+ s \(Liberty generous\.lib\)$} [lindex [split $generous_output \n] end]]
} -result {0 4 1}

# With SCE falling after the edge the scan path loads SCD, so only the
# states with SCD at !Q store a wrong bit.
test probe-run-short {the runs with SCD at !Q fail with SCE falling after the edge} -body {
    set failures [regexp -all -inline -line {^FAIL  .*$} $short_output]
    list $short_status [llength $failures] \
        [llength [lsearch -all -regexp $failures {q0=(0 DE=0 D=1 SCD=1|1 DE=0 D=0 SCD=0): SCE falls -0\.295 ns .*: Q stored \d where \d was expected$}]] \
        [regexp {^probe tt_025C_1v80: 4 runs, 2 failed, \S+ s \(Liberty short\.lib\)$} [lindex [split $short_output \n] end]]
} -result {1 2 2 1}

cleanupTests