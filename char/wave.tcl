# ============================================================================
# wave.tcl  Straight-ramp waveforms as ngspice PWL lists
# ============================================================================

namespace eval wave {}

# The ramp runs rail to rail in slew / 0.6, so that its 20 % to 80 % time
# is the slew, and it crosses 50 % at the event's time.
proc wave::ramp_time {slew} {
    return [expr {$slew / 0.6}]
}

# start: the level at time 0 (0 or 1). events: {time level slew} in ns,
# in time order. Returns the PWL points {time_s volts ...}. Two ramps that
# overlap are cut where they cross, which keeps both 50 % crossings.
proc wave::pwl {start events vdd} {
    set level $start
    set corners [list [list 0.0 [expr {$start * $vdd}]]]
    foreach event $events {
        lassign $event time target slew
        if {$target == $level} {
            continue
        }
        set half [expr {[ramp_time $slew] / 2.0}]
        set begin [expr {$time - $half}]
        set end   [expr {$time + $half}]
        if {$begin < 0} {
            error "wave: a ramp at $time ns starts before time 0"
        }
        set from [expr {$level * $vdd}]
        set to   [expr {$target * $vdd}]

        lassign [lindex $corners end] last_time last_volts
        if {$begin >= $last_time} {
            lappend corners [list $begin $from] [list $end $to]
        } else {
            # The previous ramp has not finished: meet it where the two
            # lines cross.
            lassign [lindex $corners end-1] prior_time prior_volts
            if {$begin <= $prior_time} {
                error "wave: the ramp at $time ns overlaps more than one earlier ramp"
            }
            set slope_before [expr {($last_volts - $prior_volts) / ($last_time - $prior_time)}]
            set slope_after  [expr {($to - $from) / ($end - $begin)}]
            set meet [expr {($from - $prior_volts + $slope_before * $prior_time - $slope_after * $begin)
                            / ($slope_before - $slope_after)}]
            set volts [expr {$prior_volts + $slope_before * ($meet - $prior_time)}]
            set corners [lreplace $corners end end [list $meet $volts]]
            lappend corners [list $end $to]
        }
        set level $target
    }

    set points {}
    set previous -1.0
    foreach corner $corners {
        lassign $corner time volts
        if {$time <= $previous} {
            error "wave: time $time ns is not after $previous ns"
        }
        set previous $time
        lappend points [format %.6e [expr {$time * 1e-9}]] [format %.6g $volts]
    }
    return $points
}

# The lines of a PWL voltage source from node name to ground, one point a
# line, for a deck.
proc wave::source {name start events vdd} {
    set lines [list "v$name $name 0 pwl("]
    foreach {time volts} [pwl $start $events $vdd] {
        lappend lines "+ $time $volts"
    }
    lappend lines "+ )"
    return $lines
}
