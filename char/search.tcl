# ============================================================================
# search.tcl  Constraint search and the judgement of one offset
# ============================================================================

namespace eval search {
    variable bracket      0.050
    variable resolution   0.002
    variable finest       0.0001
    variable limit        12
    variable ladder_limit 20
    variable pushout      1.10
    variable excursion    0.10
}

# The estimate below takes both criteria to be 10 % above their settled
# value, push-out as a ratio and excursion as a share of VDD.

# ----------------------------------------------------------------------------
# Judgement of one offset
# ----------------------------------------------------------------------------

# measured: bit (the stored bit late in the cycle), delay (clock-to-Q, absent
# when ngspice found no crossing), low and high (extremes of Q after the edge).
# expected: the right bit, and whether Q toggles or must hold.
# Returns {pass metric}; the metric is negative on the passing side, and
# empty where no push-out or excursion can be measured.
proc search::judge {measured expected settled vdd} {
    variable pushout
    variable excursion

    foreach key {bit low high} {
        if {![dict exists $measured $key]} {
            error "judge: the run did not measure $key"
        }
    }
    set bit [dict get $measured bit]
    if {$bit ni {0 1}} {
        error "judge: the stored bit is '$bit'"
    }
    set right [dict get $expected bit]
    if {$bit != $right} {
        return [list 0 ""]
    }

    if {[dict get $expected toggles]} {
        if {![dict exists $measured delay]} {
            return [list 0 ""]
        }
        set ratio [expr {[dict get $measured delay] / $settled}]
        return [list [expr {$ratio <= $pushout}] [expr {$ratio - $pushout}]]
    }

    # Q must hold: the largest excursion from its rail, as a share of VDD
    if {$right} {
        set swing [expr {($vdd - [dict get $measured low]) / $vdd}]
    } else {
        set swing [expr {[dict get $measured high] / $vdd}]
    }
    return [list [expr {$swing <= $excursion}] [expr {$swing - $excursion}]]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# A tenth of the limit where that is finer than the resolution, because
# signoff probes 30 % short of every limit and a limit of a few picoseconds
# written 2 ps long would still pass there.
proc search::resolution_at {offset} {
    variable resolution
    variable finest
    return [expr {max($finest, min($resolution, abs($offset) / 10.0))}]
}

# Finds the least passing offset. evaluate is a command prefix called with an
# offset in ns, returning {pass metric}; offsets above the answer pass. A
# ladder from the seed finds a bracket of the given width (by default the
# bracket setting), one end failing and one passing. The search then bisects
# it, straddling once an estimate from the metric's fit or secant where there
# is one, and stops when the bracket is no wider than the resolution at its
# passing end, which is the answer written. Its limit counts the steps after
# the ladder, which has a limit of its own. Returns {offset steps runs},
# where runs counts the ladder's runs as well.
proc search::run {evaluate seed {label ""} {width ""}} {
    variable limit
    variable bracket
    if {$width eq ""} {
        set width $bracket
    }

    set steps 0
    set passing {}
    set probe [list apply {{evaluate label x} {
        upvar 1 steps steps limit limit passing passing
        if {[incr steps] > $limit} {
            error "search $label did not close within $limit steps"
        }
        set result [search::evaluate $evaluate $label $x]
        lassign $result pass metric
        if {$pass && $metric ne ""} {
            lappend passing [list $x $metric]
        }
        if {[info exists ::env(ACF_SEARCH_TRACE)]} {
            puts stderr [format "search %s: step %d at %.6f ns: %s" $label $steps $x $result]
        }
        return $result
    }} $evaluate $label]

    lassign [bracket $evaluate $seed $label $width] low low_result high high_result ladder
    lassign $low_result  low_pass  low_metric
    lassign $high_result high_pass high_metric
    if {$high_metric ne ""} {
        lappend passing [list $high $high_metric]
    }

    # Steps inside the bracket. Once an estimate of the answer is at hand,
    # two steps straddle it half a resolution to each side, which closes the
    # search where the estimate holds; every other step bisects.
    set straddled 0
    while {$high - $low > [set resolution [resolution_at $high]] + 1e-9} {
        set needed [expr {int(ceil(log(($high - $low) / $resolution) / log(2)))}]
        set estimate ""
        if {!$straddled && $steps + 2 + $needed <= $limit} {
            set estimate [estimate [lsort -real -index 0 $passing] $low $high]
            if {$estimate eq "" && $low_metric ne "" && $high_metric ne "" && $low_metric > $high_metric} {
                set estimate [expr {$high - $high_metric * ($high - $low) / double($high_metric - $low_metric)}]
            }
        }
        if {$estimate ne ""} {
            set straddled 1
            set points [list [expr {$estimate + $resolution / 2.0}] [expr {$estimate - $resolution / 2.0}]]
        } else {
            set points [list [expr {($low + $high) / 2.0}]]
        }
        foreach x $points {
            if {$x <= $low || $x >= $high} {
                continue
            }
            lassign [{*}$probe $x] pass metric
            if {$pass} {
                set high $x
                set high_metric $metric
            } else {
                set low $x
                set low_metric $metric
            }
        }
    }
    return [list $high $steps [expr {$ladder + $steps}]]
}

# Near the answer both criteria grow like a / (x - x0): the push-out over
# the settled delay, and the excursion of a Q that must hold. The two
# passing points nearest the answer fix a and x0, and the estimate is where
# the growth meets the criterion. Points closer than 5 ps are not used,
# because the noise of a run then swamps the fit. Returns "" where the fit
# is not usable.
proc search::estimate {passing low high} {
    variable pushout
    if {[llength $passing] < 2} {
        return ""
    }
    lassign [lindex $passing 0] x1 metric1
    lassign [lindex $passing 1] x2 metric2
    if {$x2 - $x1 < 0.005} {
        return ""
    }
    set threshold [expr {$pushout - 1.0}]
    set growth1 [expr {$metric1 + $threshold}]
    set growth2 [expr {$metric2 + $threshold}]
    if {$growth1 <= $growth2 || $growth2 <= 0} {
        return ""
    }
    set x0 [expr {($growth1 * $x1 - $growth2 * $x2) / ($growth1 - $growth2)}]
    set scale [expr {$growth1 * ($x1 - $x0)}]
    set x [expr {$x0 + $scale / $threshold}]
    if {$x <= $low} {
        return ""
    }
    return [expr {min($x, $high)}]
}

# ----------------------------------------------------------------------------
# Bracket
# ----------------------------------------------------------------------------

proc search::evaluate {evaluate label x} {
    set result [{*}$evaluate $x]
    if {[llength $result] != 2 || [lindex $result 0] ni {0 1}} {
        error "search $label: the evaluation returned '$result'"
    }
    return $result
}

# Steps from the seed until the answer lies between two offsets one bracket
# width apart. A seed within half a width of the answer costs two runs; a
# seed further off is walked in steps that double up to 400 ps, and the last
# step is then halved down to the width, so that a poor prediction never
# uses up the search's own steps. Returns {fail_offset fail_result
# pass_offset pass_result runs}, where runs counts the ladder's runs.
proc search::bracket {evaluate seed label {width ""}} {
    variable bracket
    variable ladder_limit
    if {$width eq ""} {
        set width $bracket
    }

    set step $width
    set x [expr {$seed - $width / 2.0}]
    set result [evaluate $evaluate $label $x]
    for {set count 1} {$count <= $ladder_limit} {incr count} {
        set next [expr {[lindex $result 0] ? $x - $step : $x + $step}]
        set next_result [evaluate $evaluate $label $next]
        if {[lindex $next_result 0] != [lindex $result 0]} {
            break
        }
        set x $next
        set result $next_result
        if {$count >= 3 && $step < 0.4} {
            set step [expr {$step * 2}]
        }
    }
    if {$count > $ladder_limit} {
        error "search $label: no pass and fail within $ladder_limit ladder steps from $seed ns"
    }

    while {abs($next - $x) > $width + 0.0001} {
        if {[incr count] > $ladder_limit} {
            error "search $label: the ladder did not narrow to [expr {$width * 1000}] ps within $ladder_limit steps"
        }
        set middle [expr {($x + $next) / 2.0}]
        set middle_result [evaluate $evaluate $label $middle]
        if {[lindex $middle_result 0] == [lindex $result 0]} {
            set x $middle
            set result $middle_result
        } else {
            set next $middle
            set next_result $middle_result
        }
    }

    set runs [expr {$count + 1}]
    if {[lindex $result 0]} {
        return [list $next $next_result $x $result $runs]
    }
    return [list $x $result $next $next_result $runs]
}
