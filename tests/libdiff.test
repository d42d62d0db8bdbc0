# ============================================================================
# libdiff.test  Largest change between two Liberty files
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set driver  [file join $root char libdiff.tcl]
set base    [file join $root tests cases libdiff base.lib]
set scratch [file join $root build tests libdiff]

file delete -force $scratch
file mkdir $scratch

source $driver

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of base.lib with a string map applied
proc altered {name map} {
    set text [read_text $::base]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the map $map changes nothing in $::base"
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc cell_values {path} {
    return [libdiff::values [libread::cell [libread::read_file $path] acf_case_1]]
}

# The largest change of one kind, and the keys past their limits
proc compared {path kind} {
    lassign [libdiff::compare [cell_values $::base] [cell_values $path]] largest only_old only_new failures
    set change ""
    if {[dict exists $largest $kind]} {
        set change [format %.3f [lindex [dict get $largest $kind] 0]]
    }
    return [list $change [lmap failure $failures {lindex $failure 0}]]
}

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

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

test values-kinds {every table and attribute is read under its kind} -body {
    set kinds [dict create]
    dict for {key entry} [cell_values $base] {
        dict incr kinds [lindex $entry 0] [llength [lindex $entry 1]]
    }
    lsort -stride 2 -index 0 $kinds
} -result {area 1 capacitance 4 constraint 8 delay 8 energy 8 leakage 2 slew 8 width 4}

test values-same {a Liberty against itself changes nothing} -body {
    lassign [libdiff::compare [cell_values $base] [cell_values $base]] largest only_old only_new failures
    list [lsort -unique [lmap {kind entry} $largest {lindex $entry 0}]] $only_old $only_new $failures
} -result {0.0 {} {} {}}

# ----------------------------------------------------------------------------
# Changes by hand
# ----------------------------------------------------------------------------

# cell_rise 0.25 to 0.2525 is 1.0 %, to 0.25251 is 1.004 %
test delay-at-limit {a delay 1 % longer is within the limit} -body {
    compared [altered delay_in.lib {"0.250000, 0.350000" "0.252500, 0.350000"}] delay
} -result {1.000 {}}

test delay-past-limit {a delay just over 1 % longer is past the limit} -body {
    compared [altered delay_out.lib {"0.250000, 0.350000" "0.252510, 0.350000"}] delay
} -result {1.004 {{pin Q timing related CLK rising_edge cell_rise}}}

test energy-shorter {an energy 1.5 % lower counts as a change of 1.5 %} -body {
    compared [altered energy.lib {"0.040000, 0.041000" "0.039400, 0.041000"}] energy
} -result {1.500 {{pin CLK internal_power related  when DE rise_power}}}

# A constraint of 0.1 ns may move by 2 ps, one of 0.5 ns by 5 ps
test constraint-small-at-limit {a short setup 2 ps longer is within the limit} -body {
    compared [altered setup_in.lib {"0.100000, 0.150000" "0.102000, 0.150000"}] constraint
} -result {2.000 {}}

test constraint-small-past-limit {a short setup 2.01 ps longer is past the limit} -body {
    compared [altered setup_out.lib {"0.100000, 0.150000" "0.102010, 0.150000"}] constraint
} -result {2.010 {{pin D timing related CLK setup_rising fall_constraint}}}

test constraint-long-at-limit {a 0.5 ns setup 4.99 ps shorter is within 1 %} -body {
    compared [altered long_in.lib {"0.200000, 0.500000" "0.200000, 0.495010"}] constraint
} -result {4.990 {}}

test constraint-long-past-limit {a 0.5 ns setup 5.01 ps shorter is past 1 %} -body {
    compared [altered long_out.lib {"0.200000, 0.500000" "0.200000, 0.494990"}] constraint
} -result {5.010 {{pin D timing related CLK setup_rising fall_constraint}}}

test width-kind {a pulse width is a width, not a constraint} -body {
    list [compared [altered width.lib {"0.250000, 0.400000" "0.253000, 0.400000"}] width] \
        [compared [altered width.lib {"0.250000, 0.400000" "0.253000, 0.400000"}] constraint]
} -result {{3.000 {{pin CLK timing related CLK min_pulse_width rise_constraint}}} {0.000 {{pin CLK timing related CLK min_pulse_width rise_constraint}}}}

test value-to-zero {an energy that falls to zero changes by 100 %} -body {
    compared [altered zero.lib {"0.002000, 0.003000" "0.000000, 0.003000"}] energy
} -result {100.000 {{pin CLK internal_power related  when !DE fall_power}}}

test zero-to-value {an energy that moves off zero is an infinite change, past the limit} -body {
    set zero [cell_values [altered zero.lib {"0.002000, 0.003000" "0.000000, 0.003000"}]]
    lassign [libdiff::compare $zero [cell_values $base]] largest only_old only_new failures
    list [lindex [dict get $largest energy] 0] [llength $failures]
} -result {Inf 1}

# ----------------------------------------------------------------------------
# Largest of several
# ----------------------------------------------------------------------------

test largest-first {the greater change is kept when it comes first} -body {
    compared [altered first.lib {"0.300000, 0.400000" "0.306000, 0.401000"}] delay
} -result {2.000 {{pin Q timing related CLK rising_edge cell_fall}}}

test largest-second {the greater change is kept when it comes second} -body {
    compared [altered second.lib {"0.300000, 0.400000" "0.301000, 0.408000"}] delay
} -result {2.000 {{pin Q timing related CLK rising_edge cell_fall}}}

test largest-kinds {a larger change of another kind does not hide the delay's} -body {
    set path [altered kinds.lib {"0.300000, 0.400000" "0.301500, 0.400000" "value : 0.090000" "value : 0.099000"}]
    list [compared $path delay] [compared $path leakage]
} -result {{0.500 {{leakage when CLK&D&Q}}} {10.000 {{leakage when CLK&D&Q}}}}

# ----------------------------------------------------------------------------
# Groups in one Liberty only
# ----------------------------------------------------------------------------

test group-only-second {an entry that only the second Liberty holds is listed} -body {
    set path [altered only.lib {{when : "DE";} {when : "DE&!SCE";}}]
    lassign [libdiff::compare [cell_values $base] [cell_values $path]] largest only_old only_new failures
    list $only_old $only_new
} -result {{{pin CLK internal_power related  when DE rise_power} {pin CLK internal_power related  when DE fall_power}} {{pin CLK internal_power related  when DE&!SCE rise_power} {pin CLK internal_power related  when DE&!SCE fall_power}}}

test group-twice {two groups under the same key are refused} -body {
    cell_values [altered twice.lib {{when : "DE";} {when : "!DE";}}]
} -returnCodes error -match glob -result {two groups give pin CLK internal_power related  when !DE *}

test table-size {a table of another size is refused} -body {
    set path [altered size.lib {{index_1 ("0.010000, 0.500000");
                    values ("0.250000, 0.400000");} {index_1 ("0.010000, 0.500000, 1.500000");
                    values ("0.250000, 0.400000, 0.600000");}}]
    libdiff::compare [cell_values $base] [cell_values $path]
} -returnCodes error -match glob -result {*has 2 values in the first Liberty and 3 in the second}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test command-same {the same Liberty twice exits 0} -body {
    lassign [run_tcl [list $driver $base $base]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {libdiff: 0 values past their limits or in one Liberty only}}

test command-past {a value past its limit exits 1 and is named} -body {
    lassign [run_tcl [list $driver $base [file join $scratch setup_out.lib]]] status output
    list $status [regexp -all -line {past its limit: pin D timing related CLK setup_rising fall_constraint \(0.100000 to 0.102010\)} $output]
} -result {1 1}

test command-missing {a missing Liberty exits 1} -body {
    run_tcl [list $driver $base [file join $scratch nosuch.lib]]
} -result [list 1 "libdiff: libread: no Liberty file at [file join $scratch nosuch.lib]"]

test command-garbled {a value that is not a number exits 1} -body {
    set path [altered garbled.lib {"0.300000, 0.400000" "0.300000, 0.4x0000"}]
    lassign [run_tcl [list $driver $base $path]] status output
    list $status [string match "*holds '0.4x0000', which is not a number*" $output]
} -result {1 1}

test command-other-cell {a cell that the second Liberty lacks exits 1} -body {
    set path [altered other_cell.lib {acf_case_1 acf_case_2}]
    run_tcl [list $driver $base $path]
} -result {1 {libdiff: library "acf__case_a" has no cell "acf_case_1"}}

test command-usage {one Liberty alone exits 2} -body {
    lassign [run_tcl [list $driver $base]] status output
    list $status [string match "usage: *" $output]
} -result {2 1}

cleanupTests
