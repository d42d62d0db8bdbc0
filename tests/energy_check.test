# ============================================================================
# energy_check.test  Energy bench figures against the Liberty sum
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set driver  [file join $root bench energy_check.tcl]
set cases   [file join $root tests cases energy_check]
set scratch [file join $root build tests energy_check]
set liberty [file join $cases case_a.lib]

file delete -force $scratch
file mkdir $scratch

source $driver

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

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of case_a.lib with a string map applied
proc altered {name map} {
    set text [read_text $::liberty]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the map $map changes nothing in $::liberty"
    }
    return [write_text $name $changed]
}

proc rows {corner e_low e_high {e_low_data 19.65}} {
    return [list e_high_acf_case_1,$corner,$e_high,fJ,layout e_low_acf_case_1,$corner,$e_low,fJ,layout \
        e_low_data_acf_case_1,$corner,$e_low_data,fJ,layout]
}

# A values.csv with other cells' and other figures' rows around the given ones
proc values {name lines} {
    set text [join [list row,where,value,unit,netlist \
        e_low_data_acf_other_1,case_a,32.0,fJ,layout {*}$lines \
        e_high_acf_other_1,case_a,95.0,fJ,layout] \n]
    return [write_text $name $text\n]
}

# Figures that judge fails against a Liberty sum
proc failed {sum e_low e_high {e_low_data 19.65}} {
    set found {}
    foreach line [energy_check::judge [dict create e_low $e_low e_high $e_high e_low_data $e_low_data] $sum] {
        if {[string match FAIL* $line]} {
            lappend found [lindex $line 1]
        }
    }
    return $found
}

proc terms {sum figure} {
    return [lmap {name value} [dict get $sum terms $figure] {list $name [format %.3f $value]}]
}

set sum  [energy_check::liberty_sum $liberty acf_case_1]
set good [values good.csv [rows case_a 8.4 154.525]]

# ----------------------------------------------------------------------------
# When conditions
# ----------------------------------------------------------------------------

test holds-not-and {both pins low satisfy !DE&!SCE} -body {
    list [energy_check::holds !DE&!SCE {DE 0 SCE 0}] [energy_check::holds !DE&!SCE {DE 1 SCE 0}]
} -result {1 0}

test holds-or {either pin high satisfies DE|SCE} -body {
    list [energy_check::holds DE|SCE {DE 0 SCE 1}] [energy_check::holds DE|SCE {DE 0 SCE 0}]
} -result {1 0}

test holds-precedence {& binds closer than |} -body {
    energy_check::holds DE|SCE&!SCE {DE 1 SCE 1}
} -result 1

test holds-parentheses {parentheses group ahead of & and !} -body {
    list [energy_check::holds (DE|SCE)&!SCE {DE 1 SCE 1}] [energy_check::holds !(DE|SCE) {DE 0 SCE 0}] \
         [energy_check::holds !!DE {DE 1 SCE 0}]
} -result {0 1 1}

test holds-spaces {spaces between the tokens are ignored} -body {
    energy_check::holds { ! DE & ( SCE | DE ) } {DE 0 SCE 1}
} -result 1

test holds-unknown-pin {a pin without a level fails} -body {
    energy_check::holds DE&!Q {DE 1 SCE 0}
} -returnCodes error -result {the when 'DE&!Q' names Q, which the bench state does not set}

test holds-unclosed {an unclosed parenthesis fails} -body {
    energy_check::holds (DE&!SCE {DE 1 SCE 0}
} -returnCodes error -result {the when '(DE&!SCE' misses a closing parenthesis}

test holds-unopened {a closing parenthesis without its opening one fails} -body {
    energy_check::holds DE&!SCE) {DE 1 SCE 0}
} -returnCodes error -result {the when 'DE&!SCE)' has ')' where it should end}

test holds-other-operator {an operator outside ! & | fails} -body {
    energy_check::holds DE+SCE {DE 1 SCE 0}
} -returnCodes error -result {the when 'DE+SCE' has '+' where it should end}

test holds-dangling {an operator without its operand fails} -body {
    energy_check::holds DE& {DE 1 SCE 0}
} -returnCodes error -result {the when 'DE&' has '' where a pin was expected}

# ----------------------------------------------------------------------------
# Liberty sum of case_a.lib by hand
# ----------------------------------------------------------------------------

# 0.15 ns between 20 and 80 % is a Liberty slew of 0.09 ns, a quarter of
# the way from 0.07 to 0.15 ns. 5 fF lies a fifth of the way from 3 to
# 13 fF. At 1.8 V, C VDD^2 is 8.1 fJ for the 2.5 fF of CLK and for half
# of the 5 fF load.
#   E_CLK !DE&!SCE  rise 2.0 + 2.0/4 = 2.5, fall -2.5 + 1.2/4 = -2.2
#   E_CLK DE&!SCE   rise 40 - 2/4 = 39.5, fall 52 - 4/4 = 51
#   E_Q at 5 fF     rise 22.4 + 2.2/4 = 22.95, fall 24.4 + 1.2/4 = 24.7
#   E_D             rise 24 - 2/4 = 23.5, fall 25 - 2/4 = 24.5
#   E_D !SCE&!DE    rise 11 - 1/4 = 10.75, fall 12 - 1/4 = 11.75
# With 10 to 90 % thresholds the slew is 0.12 ns, five eighths of the way,
# and E_CLK !DE&!SCE is 3.25 - 1.75 = 1.5 fJ.

test sum-conditions {the corner, supply and slew come from the library} -body {
    list [dict get $sum corner] [dict get $sum vdd] [format %.4f [dict get $sum slew]]
} -result {case_a 1.800000 0.0900}

test sum-low {e_low holds the disabled clock and the CLK pin charge} -body {
    terms $sum e_low
} -result {{clock 0.300} {pin 8.100}}

test sum-high {e_high holds the enabled clock, Q, the load, the CLK pin charge and D} -body {
    terms $sum e_high
} -result {{clock 90.500} {pin 8.100} {output 23.825} {load 8.100} {data 24.000}}

test sum-low-data {e_low_data holds e_low and the mean D energy with the enable off} -body {
    terms $sum e_low_data
} -result {{clock 0.300} {pin 8.100} {data 11.250}}

test sum-thresholds {10 to 90 % thresholds give a slew of 0.12 ns} -body {
    set path [altered thresholds.lib {
        "slew_lower_threshold_pct_rise : 20.000000" "slew_lower_threshold_pct_rise : 10.000000"
        "slew_upper_threshold_pct_rise : 80.000000" "slew_upper_threshold_pct_rise : 90.000000"
        "slew_lower_threshold_pct_fall : 20.000000" "slew_lower_threshold_pct_fall : 10.000000"
        "slew_upper_threshold_pct_fall : 80.000000" "slew_upper_threshold_pct_fall : 90.000000"}]
    set other [energy_check::liberty_sum $path acf_case_1]
    list [format %.4f [dict get $other slew]] [terms $other e_low]
} -result {0.1200 {{clock 1.500} {pin 8.100}}}

test sum-thresholds-unequal {rise and fall slews over different spans are refused} -body {
    set path [altered unequal.lib {
        "slew_lower_threshold_pct_rise : 20.000000" "slew_lower_threshold_pct_rise : 10.000000"
        "slew_upper_threshold_pct_rise : 80.000000" "slew_upper_threshold_pct_rise : 90.000000"}]
    energy_check::liberty_sum $path acf_case_1
} -returnCodes error -match glob -result {*rising slews over 80.0 % and falling ones over 60.0 %*}

test sum-report {the report gives each term and the error} -body {
    energy_check::judge {e_low 8.82 e_high 154.525 e_low_data 18.6675} $sum
} -result {{PASS e_low      case_a: bench 8.82 fJ, Liberty 8.40 fJ (clock 0.30, pin 8.10), +5.0 % against 15.0 %} {PASS e_high     case_a: bench 154.53 fJ, Liberty 154.53 fJ (clock 90.50, pin 8.10, output 23.83, load 8.10, data 24.00), +0.0 % against 2.5 %} {PASS e_low_data case_a: bench 18.67 fJ, Liberty 19.65 fJ (clock 0.30, pin 8.10, data 11.25), -5.0 % against 15.0 %}}

# ----------------------------------------------------------------------------
# Limits, on 8.4 fJ and 154.525 fJ
# ----------------------------------------------------------------------------

test limit-low-above-inside {e_low just under 15 % above passes} -body {
    failed $sum 9.65 154.525
} -result {}

test limit-low-above-outside {e_low just over 15 % above fails} -body {
    failed $sum 9.67 154.525
} -result e_low

test limit-low-below-inside {e_low just under 15 % below passes} -body {
    failed $sum 7.15 154.525
} -result {}

test limit-low-below-outside {e_low just over 15 % below fails} -body {
    failed $sum 7.13 154.525
} -result e_low

test limit-high-above-inside {e_high just under 2.5 % above passes} -body {
    failed $sum 8.4 158.38
} -result {}

test limit-high-above-outside {e_high just over 2.5 % above fails} -body {
    failed $sum 8.4 158.40
} -result e_high

test limit-high-below-inside {e_high just under 2.5 % below passes} -body {
    failed $sum 8.4 150.67
} -result {}

test limit-high-below-outside {e_high just over 2.5 % below fails} -body {
    failed $sum 8.4 150.65
} -result e_high

test limit-data-above-inside {e_low_data just under 15 % above passes} -body {
    failed $sum 8.4 154.525 22.59
} -result {}

test limit-data-above-outside {e_low_data just over 15 % above fails} -body {
    failed $sum 8.4 154.525 22.61
} -result e_low_data

test limit-data-below-inside {e_low_data just under 15 % below passes} -body {
    failed $sum 8.4 154.525 16.71
} -result {}

test limit-data-below-outside {e_low_data just over 15 % below fails} -body {
    failed $sum 8.4 154.525 16.69
} -result e_low_data

test limit-zero {a bench figure of zero fails} -body {
    failed $sum 0.0 154.525
} -result e_low

test limit-negative {a negative bench figure fails} -body {
    failed $sum 8.4 -154.525
} -result e_high

# ----------------------------------------------------------------------------
# Planted errors
# ----------------------------------------------------------------------------

test plant-low-doubled {a bench e_low twice the Liberty sum fails} -body {
    failed $sum 16.8 154.525
} -result e_low

test plant-high-halved {a bench e_high half the Liberty sum fails} -body {
    failed $sum 8.4 77.2625
} -result e_high

test plant-states-swapped {CLK energies of !DE&!SCE and DE&!SCE taken the other way round fail} -body {
    set path [altered swapped.lib {{"!DE&!SCE"} {"DE&!SCE"} {"DE&!SCE"} {"!DE&!SCE"}}]
    failed [energy_check::liberty_sum $path acf_case_1] 8.4 154.525
} -result {e_low e_high e_low_data}

test plant-data-halved {a bench whose D toggles on every other cycle, halving D's share, fails} -body {
    failed $sum 8.4 154.525 14.025
} -result e_low_data

test plant-data-doubled {a bench that counts D's share twice fails} -body {
    failed $sum 8.4 154.525 30.9
} -result e_low_data

test plant-data-states-swapped {D energies of !SCE&DE and !SCE&!DE taken the other way round fail} -body {
    set path [altered data_swapped.lib {{"!SCE&DE"} {"!SCE&!DE"} {"!SCE&!DE"} {"!SCE&DE"}}]
    failed [energy_check::liberty_sum $path acf_case_1] 8.4 154.525
} -result {e_high e_low_data}

test plant-load-twice {a load counted on both edges fails} -body {
    failed $sum 8.4 162.625
} -result e_high

test plant-pin-charge {a Liberty without the CLK pin charge fails} -body {
    set path [altered no_charge.lib {"rise_capacitance : 0.002500" "rise_capacitance : 0.000000"}]
    failed [energy_check::liberty_sum $path acf_case_1] 8.4 154.525
} -result {e_low e_high e_low_data}

# ----------------------------------------------------------------------------
# Two corners
# ----------------------------------------------------------------------------

set case_b  [altered case_b.lib {case_a case_b}]
set corners [values corners.csv [list {*}[rows case_a 8.4 154.525] {*}[rows case_b 8.4 160.0]]]

test corners-failing-second {a failing corner after a passing one is counted once} -body {
    energy_check::main $corners acf_case_1 [list $liberty $case_b]
} -match glob -result 1 -output "PASS e_low      case_a:*\nPASS e_high     case_a:*\nPASS e_low_data case_a:*\nPASS e_low      case_b:*\nFAIL e_high     case_b:*\nPASS e_low_data case_b:*\nenergy_check acf_case_1: 6 figures, 1 failed\n"

test corners-failing-first {a failing corner before a passing one is counted once} -body {
    energy_check::main $corners acf_case_1 [list $case_b $liberty]
} -match glob -result 1 -output "PASS e_low      case_b:*\nFAIL e_high     case_b:*\nPASS e_low_data case_b:*\nPASS e_low      case_a:*\nPASS e_high     case_a:*\nPASS e_low_data case_a:*\nenergy_check acf_case_1: 6 figures, 1 failed\n"

test corners-other-failing {the other corner failing is counted once too} -body {
    set path [values corners_other.csv [list {*}[rows case_a 7.0 154.525] {*}[rows case_b 8.4 154.525]]]
    energy_check::main $path acf_case_1 [list $case_b $liberty]
} -match glob -result 1 -output "PASS e_low      case_b:*\nPASS e_high     case_b:*\nPASS e_low_data case_b:*\nFAIL e_low      case_a:*\nPASS e_high     case_a:*\nPASS e_low_data case_a:*\nenergy_check acf_case_1: 6 figures, 1 failed\n"

test corners-missing-row {a corner without the cell's row fails} -body {
    energy_check::main $good acf_case_1 [list $liberty $case_b]
} -returnCodes error -match glob -result "*good.csv holds no e_low_acf_case_1 at case_b" \
  -output "PASS e_low      case_a:*\nPASS e_high     case_a:*\nPASS e_low_data case_a:*\n"

# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

test values-read {the cell's figures are read with the others, by row and corner} -body {
    set figures [values::read_file $good]
    list [dict get $figures e_low_acf_case_1,case_a] [dict get $figures e_high_acf_case_1,case_a] [dict size $figures]
} -result {8.4 154.525 5}

test values-missing {a missing values file fails} -body {
    energy_check::main [file join $scratch nosuch.csv] acf_case_1 [list $liberty]
} -returnCodes error -match glob -result {the bench figures *nosuch.csv do not exist}

test values-no-column {a header without the unit column fails} -body {
    set path [write_text no_column.csv [string map {,unit, ,} [read_text $good]]]
    values::read_file $path
} -returnCodes error -match glob -result {*has no column unit in its header 'row,where,value,netlist'}

test values-field-count {a line with one field more than the header fails} -body {
    values::read_file [values fields.csv [list e_low_acf_case_1,case_a,8.4,fJ,layout,extra]]
} -returnCodes error -match glob -result {*line 3 has 6 fields where the header has 5}

test values-not-number {a value that is no number fails} -body {
    values::read_file [values number.csv [rows case_a 8.4x 154.525]]
} -returnCodes error -match glob -result {*gives '8.4x' for e_low_acf_case_1, which is not a number}

test values-nan {a value of NaN fails} -body {
    energy_check::main [values nan.csv [rows case_a NaN 154.525]] acf_case_1 [list $liberty]
} -returnCodes error -match glob -result *

test values-unit {a value in pJ fails} -body {
    values::read_file [values unit.csv [list e_low_acf_case_1,case_a,0.0084,pJ,layout]]
} -returnCodes error -match glob -result {*gives e_low_acf_case_1 in 'pJ' where fJ was expected}

test values-netlist {a value from the schematic fails} -body {
    values::read_file [values netlist.csv [list e_low_acf_case_1,case_a,8.4,fJ,schematic]]
} -returnCodes error -match glob -result {*gives e_low_acf_case_1 on the schematic netlist where the extracted one was expected}

test values-twice {a row given twice fails} -body {
    values::read_file [values twice.csv [list {*}[rows case_a 8.4 154.525] e_low_acf_case_1,case_a,8.4,fJ,layout]]
} -returnCodes error -match glob -result {*gives e_low_acf_case_1 at case_a twice}

test values-empty {an empty value for the cell fails as a missing row} -body {
    energy_check::main [values empty.csv [rows case_a "" 154.525]] acf_case_1 [list $liberty]
} -returnCodes error -match glob -result {*holds no e_low_acf_case_1 at case_a}

test values-no-high {a corner without the cell's e_high fails} -body {
    energy_check::main [values no_high.csv [lrange [rows case_a 8.4 154.525] 1 1]] acf_case_1 [list $liberty]
} -returnCodes error -match glob -result {*holds no e_high_acf_case_1 at case_a}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

test liberty-missing {a missing Liberty fails} -body {
    energy_check::liberty_sum [file join $cases nosuch.lib] acf_case_1
} -returnCodes error -result "the Liberty [file join $cases nosuch.lib] does not exist"

test liberty-none {a call without a Liberty fails} -body {
    energy_check::main $good acf_case_1 {}
} -returnCodes error -result {no Liberty was given}

test liberty-other-cell {a cell that the Liberty lacks fails} -body {
    energy_check::liberty_sum $liberty acf_other_1
} -returnCodes error -result {library "acf__case_a" has no cell "acf_other_1"}

test liberty-no-data-entry {a D without an entry for !SCE&!DE fails} -body {
    set path [altered no_data_entry.lib {{"!SCE&!DE"} {"SCE&!DE"}}]
    energy_check::liberty_sum $path acf_case_1
} -returnCodes error -match glob -result {pin ("D") at line * has 0 internal_power groups for !SCE&!DE where one was expected}

test liberty-no-state {no CLK entry for !DE&!SCE fails} -body {
    set path [altered no_state.lib {{"!DE&!SCE"} {"!DE&SCE"}}]
    energy_check::liberty_sum $path acf_case_1
} -returnCodes error -match glob -result {pin ("CLK") at line * has 0 internal_power groups for !SCE&!DE where one was expected}

test liberty-two-entries {two CLK entries for !DE&!SCE fail} -body {
    set path [altered two_entries.lib {{when : "SCE"} {when : "!SCE"}}]
    energy_check::liberty_sum $path acf_case_1
} -returnCodes error -match glob -result {pin ("CLK") at line * has 2 internal_power groups for !SCE&!DE where one was expected}

test liberty-unset-pin {a when that names Q, which the state leaves open, fails} -body {
    set path [altered unset_pin.lib {{"!SCE&DE"} {"!SCE&DE&!Q"}}]
    energy_check::liberty_sum $path acf_case_1
} -returnCodes error -result {the when '!SCE&DE&!Q' names Q, which the bench state does not set}

test liberty-parenthesis {a when with an unclosed parenthesis fails} -body {
    set path [altered parenthesis.lib {{"DE&!SCE"} {"(DE&!SCE"}}]
    energy_check::liberty_sum $path acf_case_1
} -returnCodes error -result {the when '(DE&!SCE' misses a closing parenthesis}

# The Q tables written under a template that names the load first, with
# index_1, index_2 and the values transposed to match
proc load_first {text} {
    set pattern {(_power \("power_outputs_1"\) \{\s*)index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);}
    set result ""
    while {[regexp -indices $pattern $text whole]} {
        regexp $pattern $text -> head first second rows
        set table [lmap row [regexp -all -inline {"[^"]*"} $rows] {split [string trim $row \"] ,}]
        set columns {}
        for {set column 0} {$column < [llength [lindex $table 0]]} {incr column} {
            lappend columns "\"[join [lmap row $table {string trim [lindex $row $column]}] {, }]\""
        }
        append result [string range $text 0 [lindex $whole 0]-1]
        append result "${head}index_1 (\"$second\");\n index_2 (\"$first\");\n values ([join $columns {, }]);"
        set text [string range $text [lindex $whole 1]+1 end]
    }
    append result $text
    return [string map {
        "variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";"
        "variable_1 : \"total_output_net_capacitance\";\n        variable_2 : \"input_transition_time\";"
    } $result]
}

test liberty-template-load-first {Q tables indexed load first give the same Q arc energy} -body {
    set text [load_first [read_text $liberty]]
    set path [write_text load_first.lib $text]
    list [string match {*variable_1 : "total_output_net_capacitance"*} $text] \
        [regexp -all {index_1 \("0.001000} $text] \
        [format %.3f [dict get [energy_check::liberty_sum $path acf_case_1] terms e_high output]]
} -result {1 2 23.825}

test liberty-slew-below {tables that start above 0.09 ns fail} -body {
    set path [altered slew.lib {{index_1 ("0.010000, 0.070000,} {index_1 ("0.100000, 0.120000,}}]
    energy_check::liberty_sum $path acf_case_1
} -returnCodes error -match glob -result {rise_power ("power_inputs_1") at line *: input_transition_time 0.09 lies outside the table's range 0.100000 to 0.500000}

test liberty-load-above {a Q table that ends below 5 fF fails} -body {
    set path [altered load.lib {{"0.001000, 0.003000, 0.013000, 0.050000"} {"0.001000, 0.002000, 0.003000, 0.004000"}}]
    energy_check::liberty_sum $path acf_case_1
} -returnCodes error -match glob -result {rise_power ("power_outputs_1") at line *: total_output_net_capacitance 0.005 lies outside the table's range 0.001000 to 0.004000}

test liberty-derated {a Liberty that derates its slews fails} -body {
    set path [altered derated.lib {"slew_derate_from_library : 1.000000" "slew_derate_from_library : 0.500000"}]
    energy_check::liberty_sum $path acf_case_1
} -returnCodes error -match glob -result {*derated.lib derates its slews, which this check does not take}

test liberty-garbled {a supply that is no number fails} -body {
    set path [altered garbled.lib {"nom_voltage : 1.800000" {nom_voltage : "1v8"}}]
    energy_check::liberty_sum $path acf_case_1
} -returnCodes error -match glob -result {library ("acf__case_a") at line * gives '1v8' for nom_voltage, which is not a number}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test command-pass {figures within their limits exit 0} -body {
    lassign [run_tcl [list $driver $good acf_case_1 $liberty]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {energy_check acf_case_1: 3 figures, 0 failed}}

test command-fail {a failing figure exits 1} -body {
    set path [values load_twice.csv [rows case_a 8.4 162.625]]
    lassign [run_tcl [list $driver $path acf_case_1 $liberty]] status output
    list $status [regexp -all -line {^FAIL} $output] [lindex [split $output \n] end]
} -result {1 1 {energy_check acf_case_1: 3 figures, 1 failed}}

test command-error {an input error exits 1} -body {
    run_tcl [list $driver [file join $scratch nosuch.csv] acf_case_1 $liberty]
} -result [list 1 "energy_check: the bench figures [file join $scratch nosuch.csv] do not exist"]

test command-usage {a call without a Liberty exits 2} -body {
    lassign [run_tcl [list $driver $good acf_case_1]] status output
    list $status [string match "usage: *" $output]
} -result {2 1}

cleanupTests
