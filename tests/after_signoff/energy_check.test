# ============================================================================
# energy_check.test  Planted errors in the sign-off run's own inputs
# ============================================================================

# These tests read what `make signoff` has just built and run: the energy
# bench's figures and the Liberty of each corner. Each plants one error in a
# copy of those inputs, and the cross-check must then fail.

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set scratch [file join $root build tests after_signoff energy_check]
set values  [file join $root build signoff acf spec values.csv]
set cell    acf_sedff_gated_1
set corners {tt_025C_1v80 ss_100C_1v60}
set load    0.005

file delete -force $scratch
file mkdir $scratch

source [file join $root bench energy_check.tcl]

proc library {corner} {
    return [file join $::root build lib acf__$corner.lib]
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path does not exist; run make signoff first"
    }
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

# ----------------------------------------------------------------------------
# Planting
# ----------------------------------------------------------------------------

# A copy of values.csv in which one figure of the cell is replaced at every
# corner by a command applied to its value and its corner
proc planted_values {name figure command} {
    set lines {}
    foreach line [split [string trimright [read_text $::values] \n] \n] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq "${figure}_$::cell"} {
            set corner [lindex $fields 1]
            lset fields 2 [{*}$command [lindex $fields 2] $corner]
        }
        lappend lines [join $fields ,]
    }
    return [write_text $name.csv [join $lines \n]\n]
}

# A copy of each corner's Liberty with a string map applied inside the
# cell's group only
proc planted_libraries {name map} {
    set paths {}
    foreach corner $::corners {
        set text [read_text [library $corner]]
        set start [string first "cell (\"$::cell\")" $text]
        set end [string first "\n    cell (" $text $start+1]
        if {$start < 0} {
            error "[library $corner] holds no cell $::cell"
        }
        if {$end < 0} {
            set end [string length $text]
        }
        set group [string range $text $start $end-1]
        set changed [string map $map $group]
        if {$changed eq $group} {
            error "the map $map changes nothing in $::cell of [library $corner]"
        }
        lappend paths [write_text $name.$corner.lib [string replace $text $start $end-1 $changed]]
    }
    return $paths
}

proc scaled {factor value corner} {
    return [expr {$value * $factor}]
}

# The load's C VDD^2 / 2 added, as if it were charged on both edges
proc load_twice {value corner} {
    set vdd [libread::attribute [libread::read_file [library $corner]] nom_voltage]
    return [expr {$value + $::load * 1000.0 * $vdd * $vdd / 2.0}]
}

# The failing lines of a cross-check, as {figure corner}
proc failures {values_path libraries} {
    set found {}
    set sums {}
    foreach path $libraries {
        set sum [energy_check::liberty_sum $path $::cell]
        set figures [values::read_file $values_path]
        set bench [dict create]
        foreach figure $energy_check::figures {
            dict set bench $figure [values::figure $figures ${figure}_$::cell [dict get $sum corner] $values_path]
        }
        foreach line [energy_check::judge $bench $sum] {
            if {[string match FAIL* $line]} {
                lappend found [list [lindex $line 1] [string trimright [lindex $line 2] :]]
            }
        }
    }
    return $found
}

proc clean_libraries {} {
    return [lmap corner $::corners {library $corner}]
}

# ----------------------------------------------------------------------------
# The run as it is
# ----------------------------------------------------------------------------

test clean {the cross-check passes on the run's own figures and Liberty} -body {
    failures $values [clean_libraries]
} -result {}

# ----------------------------------------------------------------------------
# Planted errors
# ----------------------------------------------------------------------------

test low-doubled {e_low of the bench doubled} -body {
    failures [planted_values low_doubled e_low {scaled 2.0}] [clean_libraries]
} -result {{e_low tt_025C_1v80} {e_low ss_100C_1v60}}

test high-halved {e_high of the bench halved} -body {
    failures [planted_values high_halved e_high {scaled 0.5}] [clean_libraries]
} -result {{e_high tt_025C_1v80} {e_high ss_100C_1v60}}

test load-twice {e_high with the load counted on both edges} -body {
    failures [planted_values load_twice e_high load_twice] [clean_libraries]
} -result {{e_high tt_025C_1v80} {e_high ss_100C_1v60}}

# D's share of e_low_data halved, as by a bench whose D toggled on every
# other cycle
proc data_halved {value corner} {
    set low [values::figure [values::read_file $::values] e_low_$::cell $corner $::values]
    return [expr {$low + ($value - $low) / 2.0}]
}

test data-halved {e_low_data with D's share halved} -body {
    failures [planted_values data_halved e_low_data data_halved] [clean_libraries]
} -result {{e_low_data tt_025C_1v80} {e_low_data ss_100C_1v60}}

test data-doubled {e_low_data of the bench doubled} -body {
    failures [planted_values data_doubled e_low_data {scaled 2.0}] [clean_libraries]
} -result {{e_low_data tt_025C_1v80} {e_low_data ss_100C_1v60}}

test enable-swapped {the CLK entries of the two enable states swapped in the Liberty} -body {
    failures $values [planted_libraries enable_swapped {
        {when : "!DE&!SCE"} {when : "DE&!SCE"} {when : "DE&!SCE"} {when : "!DE&!SCE"}}]
} -result {{e_low tt_025C_1v80} {e_high tt_025C_1v80} {e_low_data tt_025C_1v80} {e_low ss_100C_1v60} {e_high ss_100C_1v60} {e_low_data ss_100C_1v60}}

test pin-charge-dropped {the CLK pin charge left out of the Liberty} -body {
    set paths {}
    foreach corner $corners {
        set group [libread::group [libread::cell [libread::read_file [library $corner]] $cell] pin CLK]
        set capacitance [libread::attribute $group rise_capacitance]
        lappend map "rise_capacitance : $capacitance;" "rise_capacitance : 0.000000;"
    }
    failures $values [planted_libraries pin_charge_dropped $map]
} -result {{e_low tt_025C_1v80} {e_high tt_025C_1v80} {e_low_data tt_025C_1v80} {e_low ss_100C_1v60} {e_high ss_100C_1v60} {e_low_data ss_100C_1v60}}

# ----------------------------------------------------------------------------
# Missing and garbled figures
# ----------------------------------------------------------------------------

test values-missing {no bench figures} -body {
    failures [file join $scratch none.csv] [clean_libraries]
} -returnCodes error -match glob -result {*do not exist}

test values-garbled {a figure that is not a number} -body {
    failures [planted_values garbled e_low {apply {{value corner} {return "$value.x"}}}] [clean_libraries]
} -returnCodes error -match glob -result {*which is not a number}

test values-empty {the cell's figure left empty} -body {
    failures [planted_values empty e_high {apply {{value corner} {return ""}}}] [clean_libraries]
} -returnCodes error -match glob -result {*holds no e_high_acf_sedff_gated_1 at tt_025C_1v80}

# ----------------------------------------------------------------------------
# The bench's own check of Q
# ----------------------------------------------------------------------------

# signoff's assembled deck at tt_025C_1v80, with the planted bug of
# tests/faults/energy_data_equals_q.patch applied to a copy, runs once more
# in ngspice. signoff's fault check cannot take this planting, because it
# counts a run that stops with an error as a crash and not as a catch.
set deck [file join $root build signoff acf spec energy tt_025C_1v80]

test deck-clean {the run that signoff made printed the gated cell's e_low} -body {
    regexp -line {^e_low_acf_sedff_gated_1 = [0-9.]+$} [read_text [file join $deck run.log]]
} -result 1

test deck-planted {with D held at Q in one e_low instance the deck stops and prints no figure} -body {
    set folder [file join $scratch deck]
    file mkdir $folder
    file copy -force [file join $deck cells.spice] $folder
    exec patch --quiet -o [file join $folder run.sp] [file join $deck run.sp] \
        < [file join $root tests faults energy_data_equals_q.patch]
    set status 0
    if {[catch {exec sh -c "cd [list $folder] && exec ngspice -b run.sp >run.log 2>&1"} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    set log [read_text [file join $folder run.log]]
    list $status [regexp {energy: Q of e_low_acf_sedff_gated_1 is} $log] \
        [regexp -line {^e_low_acf_sedff_gated_1 = } $log]
} -result {1 1 0}

cleanupTests
