# ============================================================================
# libdiff.tcl  Largest change of every Liberty value between two runs
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here libread.tcl]

namespace eval libdiff {
    # Delays, slews, energies, capacitances and leakage change by at most
    # 1 %, constraints and pulse widths by at most 2 ps or 1 %, whichever
    # is larger.
    variable percent 1.0
    variable picoseconds 2.0

    variable units [dict create \
        delay % slew % energy % capacitance % leakage % area % constraint ps width ps]
}

# ----------------------------------------------------------------------------
# Values of a cell
# ----------------------------------------------------------------------------

# Every value of a table group, in file order
proc libdiff::table_values {node} {
    set table [libread::table $node]
    return [concat {*}[dict get $table values]]
}

# Returns key -> {kind values}. A key names the pin, the group and the
# conditions that tell two groups of a pin apart.
proc libdiff::values {cell} {
    set found [dict create]
    set area [libread::attribute $cell area]
    dict set found area [list area [libread::numbers $cell $area]]

    foreach group [libread::groups $cell leakage_power] {
        set when [libread::attribute $group when ""]
        add found "leakage when $when" leakage [libread::numbers $group [libread::attribute $group value]]
    }

    foreach pin [libread::groups $cell pin] {
        set name "pin [lindex [libread::arguments $pin] 0]"
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            set value [libread::attribute $pin $attribute ""]
            if {$value ne ""} {
                add found "$name $attribute" capacitance [libread::numbers $pin $value]
            }
        }
        foreach power [libread::groups $pin internal_power] {
            set key "$name internal_power related [libread::attribute $power related_pin ""] when [libread::attribute $power when ""]"
            foreach table {rise_power fall_power} {
                foreach node [libread::groups $power $table] {
                    add found "$key $table" energy [table_values $node]
                }
            }
        }
        foreach timing [libread::groups $pin timing] {
            set type [libread::attribute $timing timing_type ""]
            set key "$name timing related [libread::attribute $timing related_pin ""] $type"
            foreach {table kind} {cell_rise delay cell_fall delay rise_transition slew fall_transition slew
                                  rise_constraint constraint fall_constraint constraint} {
                if {$kind eq "constraint" && $type eq "min_pulse_width"} {
                    set kind width
                }
                foreach node [libread::groups $timing $table] {
                    add found "$key $table" $kind [table_values $node]
                }
            }
        }
    }
    return $found
}

proc libdiff::add {name key kind values} {
    upvar 1 $name found
    if {[dict exists $found $key]} {
        error "two groups give $key"
    }
    dict set found $key [list $kind $values]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# The change of one value, in the unit of its kind
proc libdiff::change {kind old new} {
    variable units
    if {[dict get $units $kind] eq "ps"} {
        return [expr {abs($new - $old) * 1000.0}]
    }
    if {$old == 0.0} {
        return [expr {$new == 0.0 ? 0.0 : Inf}]
    }
    return [expr {abs($new - $old) / abs($old) * 100.0}]
}

# Whether a change lies within its limit. A time may move by 2 ps or 1 % of
# the old value, whichever is larger. The margin keeps a change of exactly
# the limit, which the subtraction leaves a few ulps over, within it.
proc libdiff::within {kind old change} {
    variable units
    variable percent
    variable picoseconds
    set margin 1e-9
    if {[dict get $units $kind] eq "ps"} {
        return [expr {$change <= max($picoseconds, abs($old) * 1000.0 * $percent / 100.0) + $margin}]
    }
    return [expr {$change <= $percent + $margin}]
}

# Returns {largest only_old only_new failures}. largest maps each kind to
# {change key old new}, the greatest change of that kind; failures lists
# every value past its limit as {key old new change}.
proc libdiff::compare {old new} {
    set largest [dict create]
    set failures {}
    set only_old {}
    set only_new {}
    dict for {key entry} $old {
        if {![dict exists $new $key]} {
            lappend only_old $key
            continue
        }
        lassign $entry kind old_values
        lassign [dict get $new $key] new_kind new_values
        if {[llength $old_values] != [llength $new_values]} {
            error "$key has [llength $old_values] values in the first Liberty and [llength $new_values] in the second"
        }
        foreach before $old_values after $new_values {
            set change [change $kind $before $after]
            if {![dict exists $largest $kind] || $change > [lindex [dict get $largest $kind] 0]} {
                dict set largest $kind [list $change $key $before $after]
            }
            if {![within $kind $before $change]} {
                lappend failures [list $key $before $after $change]
            }
        }
    }
    dict for {key entry} $new {
        if {![dict exists $old $key]} {
            lappend only_new $key
        }
    }
    return [list $largest $only_old $only_new $failures]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# Prints the largest change of each kind for every cell of the first
# Liberty. Returns the number of values past their limits, and of groups
# that only one of the two holds.
proc libdiff::main {old_path new_path} {
    variable units
    set old_library [libread::read_file $old_path]
    set new_library [libread::read_file $new_path]
    set count 0
    set cells [libread::groups $old_library cell]
    if {[llength $cells] == 0} {
        error "$old_path holds no cell"
    }
    foreach cell $cells {
        set name [lindex [libread::arguments $cell] 0]
        lassign [compare [values $cell] [values [libread::cell $new_library $name]]] largest only_old only_new failures
        foreach kind [dict keys $units] {
            if {![dict exists $largest $kind]} {
                continue
            }
            lassign [dict get $largest $kind] change key before after
            puts [format "%-20s %-11s largest change %8.3f %-2s at %s (%s to %s)" \
                $name $kind $change [dict get $units $kind] $key $before $after]
        }
        foreach key $only_old {
            puts [format "%-20s only in the first:  %s" $name $key]
        }
        foreach key $only_new {
            puts [format "%-20s only in the second: %s" $name $key]
        }
        foreach failure $failures {
            lassign $failure key before after change
            puts [format "%-20s past its limit: %s (%s to %s)" $name $key $before $after]
        }
        incr count [expr {[llength $failures] + [llength $only_old] + [llength $only_new]}]
    }
    puts "libdiff: $count values past their limits or in one Liberty only"
    return $count
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/libdiff.tcl FIRST_LIBERTY SECOND_LIBERTY"
        exit 2
    }
    if {[catch {libdiff::main {*}$argv} count]} {
        puts stderr "libdiff: $count"
        exit 1
    }
    exit [expr {$count > 0}]
}
