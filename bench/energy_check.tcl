# ============================================================================
# energy_check.tcl  Energy bench figures against the Liberty sum
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char libread.tcl]
source [file join $root bench values.tcl]

namespace eval energy_check {
    # Conditions of the energy bench
    variable ramp 0.15
    variable load 0.005

    # e_low and e_low_data may differ by 15 %. e_high is held closer,
    # because the planted error of a load counted on both edges moves it by
    # only 5.2 % (8.1 fJ at tt_025C_1v80 and 6.4 fJ at ss_100C_1v60 on about
    # 125 to 160 fJ).
    variable tolerance [dict create e_low 0.15 e_high 0.025 e_low_data 0.15]

    # SCE low, and DE low or high
    variable states [dict create e_low {SCE 0 DE 0} e_high {SCE 0 DE 1} e_low_data {SCE 0 DE 0}]
    variable figures {e_low e_high e_low_data}
}

# ----------------------------------------------------------------------------
# Liberty conditions
# ----------------------------------------------------------------------------

# Evaluates a when string with the operators ! & | and parentheses. Every
# pin that it names must have a level.
proc energy_check::holds {expression levels} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|()]|\S} $expression]
    set position 0
    set result [either $tokens position $levels $expression]
    if {$position != [llength $tokens]} {
        error "the when '$expression' has '[lindex $tokens $position]' where it should end"
    }
    return $result
}

proc energy_check::either {tokens position_name levels expression} {
    upvar 1 $position_name position
    set result [both $tokens position $levels $expression]
    while {[lindex $tokens $position] eq "|"} {
        incr position
        set right [both $tokens position $levels $expression]
        set result [expr {$result || $right}]
    }
    return $result
}

proc energy_check::both {tokens position_name levels expression} {
    upvar 1 $position_name position
    set result [factor $tokens position $levels $expression]
    while {[lindex $tokens $position] eq "&"} {
        incr position
        set right [factor $tokens position $levels $expression]
        set result [expr {$result && $right}]
    }
    return $result
}

proc energy_check::factor {tokens position_name levels expression} {
    upvar 1 $position_name position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [expr {![factor $tokens position $levels $expression]}]
    }
    if {$token eq "("} {
        set result [either $tokens position $levels $expression]
        if {[lindex $tokens $position] ne ")"} {
            error "the when '$expression' misses a closing parenthesis"
        }
        incr position
        return $result
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
        if {![dict exists $levels $token]} {
            error "the when '$expression' names $token, which the bench state does not set"
        }
        return [dict get $levels $token]
    }
    error "the when '$expression' has '$token' where a pin was expected"
}

# The one internal_power group of a pin that applies in a state: its when
# holds there, or it has no when. related is the related_pin, or "" for an
# input pin's own energy.
proc energy_check::power_group {pin levels related} {
    set found {}
    foreach group [libread::groups $pin internal_power] {
        if {[libread::attribute $group related_pin ""] ne $related} {
            continue
        }
        set when [libread::attribute $group when ""]
        if {$when eq "" || [holds $when $levels]} {
            lappend found $group
        }
    }
    set state [join [lmap {name level} $levels {expr {$level ? $name : "!$name"}}] &]
    if {[llength $found] != 1} {
        error "[libread::label $pin] has [llength $found] internal_power groups for $state where one was expected"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Value of a rise_power or fall_power table at a slew and, for a
# two-dimensional table, a load, in fJ
proc energy_check::table_energy {library group edge slew load} {
    set point [dict create input_transition_time $slew total_output_net_capacitance $load]
    return [expr {[libread::lookup $library [libread::group $group ${edge}_power] $point] * 1000.0}]
}

proc energy_check::number {node name} {
    set value [libread::attribute $node $name]
    if {![string is double -strict $value]} {
        error "[libread::label $node] gives '$value' for $name, which is not a number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Liberty sum
# ----------------------------------------------------------------------------

# The terms of one cycle of each figure from a cell's Liberty, in fJ:
#   e_low      = E_CLK(disabled) + C_CLK VDD^2
#   e_high     = E_CLK(enabled) + E_Q + C_L VDD^2 / 2 + C_CLK VDD^2 + E_D
#   e_low_data = e_low + E_D(disabled)
# E_CLK is the CLK rise plus fall of the state, E_Q and E_D the mean of rise
# and fall, since Q and D switch on every cycle and rise on half of them.
proc energy_check::liberty_sum {path cell} {
    variable ramp
    variable load
    variable states

    if {![file isfile $path]} {
        error "the Liberty $path does not exist"
    }
    set library [libread::read_file $path]
    set corner [libread::attribute $library default_operating_conditions]
    set vdd [number $library nom_voltage]
    if {[number $library slew_derate_from_library] != 1.0} {
        error "$path derates its slews, which this check does not take"
    }
    set span [expr {[number $library slew_upper_threshold_pct_rise] - [number $library slew_lower_threshold_pct_rise]}]
    set fall_span [expr {[number $library slew_upper_threshold_pct_fall] - [number $library slew_lower_threshold_pct_fall]}]
    if {$span != $fall_span} {
        error "$path measures rising slews over $span % and falling ones over $fall_span %, which this check does not take"
    }
    set slew [expr {$ramp * $span / 100.0}]

    set node [libread::cell $library $cell]
    set clock [libread::group $node pin CLK]
    set pin_energy [expr {[number $clock rise_capacitance] * 1000.0 * $vdd * $vdd}]
    set load_energy [expr {$load * 1000.0 * $vdd * $vdd / 2.0}]

    set terms [dict create]
    foreach figure {e_low e_high} {
        set levels [dict get $states $figure]
        set group [power_group $clock $levels ""]
        dict set terms $figure clock [expr {[table_energy $library $group rise $slew 0] + [table_energy $library $group fall $slew 0]}]
        dict set terms $figure pin $pin_energy
    }

    set levels [dict get $states e_high]
    set group [power_group [libread::group $node pin Q] $levels CLK]
    dict set terms e_high output [expr {([table_energy $library $group rise $slew $load] + [table_energy $library $group fall $slew $load]) / 2.0}]
    dict set terms e_high load $load_energy
    set data [libread::group $node pin D]
    set group [power_group $data $levels ""]
    dict set terms e_high data [expr {([table_energy $library $group rise $slew 0] + [table_energy $library $group fall $slew 0]) / 2.0}]

    dict set terms e_low_data [dict get $terms e_low]
    set group [power_group $data [dict get $states e_low_data] ""]
    dict set terms e_low_data data [expr {([table_energy $library $group rise $slew 0] + [table_energy $library $group fall $slew 0]) / 2.0}]

    return [dict create corner $corner vdd $vdd slew $slew terms $terms]
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

# Returns one line for each figure, each starting PASS or FAIL
proc energy_check::judge {bench sum} {
    variable tolerance
    variable figures
    set lines {}
    foreach figure $figures {
        set terms [dict get $sum terms $figure]
        set expected [tcl::mathop::+ {*}[dict values $terms]]
        set measured [dict get $bench $figure]
        set limit [dict get $tolerance $figure]
        if {$measured <= 0 || $expected <= 0} {
            set verdict FAIL
            set error 0.0
        } else {
            set error [expr {$measured / $expected - 1.0}]
            set verdict [expr {abs($error) <= $limit ? "PASS" : "FAIL"}]
        }
        set parts [lmap {name value} $terms {format "%s %.2f" $name $value}]
        lappend lines [format "%s %-10s %s: bench %.2f fJ, Liberty %.2f fJ (%s), %+.1f %% against %.1f %%" \
            $verdict $figure [dict get $sum corner] $measured $expected [join $parts {, }] \
            [expr {100 * $error}] [expr {100 * $limit}]]
    }
    return $lines
}

proc energy_check::main {values_path cell libraries} {
    variable figures
    if {[llength $libraries] == 0} {
        error "no Liberty was given"
    }
    set values [values::read_file $values_path]
    set failures 0
    foreach path $libraries {
        set sum [liberty_sum $path $cell]
        set corner [dict get $sum corner]
        set bench [dict create]
        foreach figure $figures {
            dict set bench $figure [values::figure $values ${figure}_$cell $corner $values_path]
        }
        foreach line [judge $bench $sum] {
            puts "$line"
            if {[string match FAIL* $line]} {
                incr failures
            }
        }
    }
    puts "energy_check $cell: [expr {[llength $figures] * [llength $libraries]}] figures, $failures failed"
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh bench/energy_check.tcl VALUES_CSV CELL LIBERTY..."
        exit 2
    }
    if {[catch {energy_check::main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} failures]} {
        puts "energy_check: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
