# ============================================================================
# glitch.tcl  Clock-gate glitch test of acf_sedff_gated_1
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char cells.tcl]
source [file join $root char wave.tcl]
source [file join $root char ngspice.tcl]
source [file join $root char libread.tcl]

namespace eval glitch {
    variable cell         acf_sedff_gated_1
    variable instance     x1
    variable period       10.0
    variable ramp         0.15
    variable first_edge   2.0
    variable offsets      {0.3 0.6 1.2 2.5 4.0 4.6}
    variable blanking     0.5
    variable high_level   0.9
    variable low_level    0.1
    variable load         5e-15
    variable step         0.01
    variable maximum_step 0.05

    # Each kind moves DE, SCE or both, and the next kind starts from the
    # levels the last one left, so no edge falls outside an event.
    variable kinds {
        {de_rise          {DE 1}}
        {de_fall          {DE 0}}
        {sce_rise         {SCE 1}}
        {de_rise_sce_fall {DE 1 SCE 0}}
        {de_fall_sce_rise {DE 0 SCE 1}}
        {sce_fall         {SCE 0}}
    }
}

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

# Every event owns two cycles. Its pins change while CLK is high in the
# first, and the second runs on the levels they left.
proc glitch::schedule {} {
    variable period
    variable ramp
    variable first_edge
    variable offsets
    variable kinds

    # wave::pwl takes the 20 % to 80 % time of a straight ramp
    set slew   [expr {0.6 * $ramp}]
    set levels [dict create DE 0 SCE 0]
    set waves  [dict create CLK {} DE {} SCE {}]
    set events {}
    set index  0
    set number 0
    foreach offset $offsets {
        foreach kind $kinds {
            lassign $kind name changes
            set edge   [expr {$first_edge + $index * $period}]
            set change [expr {$edge + $offset}]
            set before [expr {[dict get $levels DE] || [dict get $levels SCE]}]
            dict for {pin level} $changes {
                dict lappend waves $pin [list $change $level $slew]
                dict set levels $pin $level
            }
            set after [expr {[dict get $levels DE] || [dict get $levels SCE]}]

            # Both low phases latch the new level.
            set cycles [list \
                [dict create index $index edge $edge enabled $before latched $after] \
                [dict create index [expr {$index + 1}] edge [expr {$edge + $period}] enabled $after latched $after]]
            set event [dict create number $number name $name offset $offset change $change \
                fall [expr {$edge + $period / 2.0}] cycles $cycles settle ""]
            if {$before != $after} {
                dict set event settle [expr {$after ? "rise" : "fall"}]
            }
            lappend events $event
            incr index 2
            incr number
        }
    }

    for {set cycle 0} {$cycle < $index} {incr cycle} {
        set edge [expr {$first_edge + $cycle * $period}]
        dict lappend waves CLK [list $edge 1 $slew] [list [expr {$edge + $period / 2.0}] 0 $slew]
    }
    return [dict create events $events waves $waves stop [expr {$first_edge + $index * $period}]]
}

# ----------------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------------

proc glitch::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The netlist must define the cell with the schematic's port order and hold
# the nets that the test probes.
proc glitch::check_netlist {path ports} {
    variable cell
    ngspice::check_ports $path $cell $ports
    set text [regsub -all {\n\+} [read_text $path] " "]
    set nets [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index [string tolower [lindex $fields 0]] 0] in {x m} && [llength $fields] >= 5} {
            foreach net [lrange $fields 1 4] {
                dict set nets [string tolower $net] 1
            }
        }
    }
    foreach net {en gclk} {
        if {![dict exists $nets $net]} {
            error "the netlist $path has no device on the net $net"
        }
    }
}

proc glitch::write_deck {path corner netlist models ports schedule} {
    variable cell
    variable instance
    variable load
    set vdd [dict get $corner vdd]

    set lines {}
    lappend lines "* $cell clock-gate glitch test at [dict get $corner name]"
    lappend lines ".lib \"$models\" [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include \"$netlist\""
    lappend lines "$instance [string tolower $ports] $cell"

    # supplies
    lappend lines "vvgnd vgnd 0 0"
    lappend lines "vvnb  vnb  0 0"
    lappend lines "vvpb  vpb  0 $vdd"
    lappend lines "vvpwr vpwr 0 $vdd"

    # inputs
    lappend lines "vd   d   0 0"
    lappend lines "vscd scd 0 0"
    dict for {pin events} [dict get $schedule waves] {
        lappend lines {*}[wave::source [string tolower $pin] 0 $events $vdd]
    }
    lappend lines "cload q 0 $load"

    ngspice::write_deck $path $lines
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

proc glitch::ns {value} {
    return [format %.6g [expr {$value * 1e-9}]]
}

# name -> meas text for every cycle, the level of en before each rising
# edge and every settling event
proc glitch::measures {events vdd} {
    variable instance
    variable period
    variable ramp
    variable blanking
    set gclk "v($instance.gclk)"
    set en   "v($instance.en)"

    set measures {}
    foreach event $events {
        foreach cycle [dict get $event cycles] {
            set index [dict get $cycle index]
            set edge  [dict get $cycle edge]
            set fall  [expr {$edge + $period / 2.0}]
            set next  [expr {$edge + $period - $ramp / 2.0}]
            if {[dict get $cycle enabled]} {
                lappend measures c${index}_high "min $gclk from=[ns [expr {$edge + $blanking}]] to=[ns $fall]"
                lappend measures c${index}_low  "max $gclk from=[ns [expr {$fall + $blanking}]] to=[ns $next]"
            } else {
                lappend measures c${index}_peak "max $gclk from=[ns [expr {$edge - $ramp / 2.0}]] to=[ns $next]"
            }
            lappend measures c${index}_en "find $en at=[ns $next]"
        }
        set direction [dict get $event settle]
        if {$direction ne ""} {
            set number [dict get $event number]
            lappend measures e${number}_en "when $en=[expr {$vdd / 2.0}] td=[ns [dict get $event change]] $direction=1"
        }
    }
    return $measures
}

# The latch must settle within the shortest low phase of CLK that the cell's
# own Liberty allows at the corner, or a clock that short would sample a
# stale enable. Returns that width in ns, the least of the min_pulse_width
# fall_constraint table.
proc glitch::low_width {path} {
    variable cell
    if {![file isfile $path]} {
        error "the Liberty $path does not exist"
    }
    set library [libread::read_file $path]
    set clock [libread::group [libread::cell $library $cell] pin CLK]
    set pulses {}
    foreach timing [libread::groups $clock timing] {
        if {[libread::attribute $timing timing_type ""] eq "min_pulse_width"} {
            lappend pulses $timing
        }
    }
    if {[llength $pulses] != 1} {
        error "the CLK pin of $cell in $path has [llength $pulses] min_pulse_width groups"
    }
    set table [libread::table [libread::group [lindex $pulses 0] fall_constraint]]
    set least ""
    foreach row [dict get $table values] {
        foreach value $row {
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    return $least
}

# Returns name -> value for the measurements that ngspice printed. An empty
# answer or an unreadable value is an error, and a measurement that ngspice
# reported as failed is left out.
proc glitch::read_results {lines names} {
    if {[string trim [join $lines ""]] eq ""} {
        error "ngspice printed nothing"
    }
    return [ngspice::parse $lines $names]
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

proc glitch::volts {results name} {
    if {![dict exists $results $name]} {
        return "?"
    }
    return [format "%.3f V" [dict get $results $name]]
}

# Returns {seen problems} for one cycle.
proc glitch::judge_cycle {cycle results vdd} {
    variable high_level
    variable low_level
    set index [dict get $cycle index]
    set high  [expr {$high_level * $vdd}]
    set low   [expr {$low_level * $vdd}]

    set problems {}
    if {[dict get $cycle enabled]} {
        set seen "cycle $index on, gclk [volts $results c${index}_high] high [volts $results c${index}_low] low"
        if {![dict exists $results c${index}_high]} {
            lappend problems "cycle $index: the high phase of gclk was not measured"
        } elseif {[dict get $results c${index}_high] <= $high} {
            lappend problems "cycle $index cut the pulse: gclk fell to [volts $results c${index}_high] while CLK was high"
        }
        if {![dict exists $results c${index}_low]} {
            lappend problems "cycle $index: the low phase of gclk was not measured"
        } elseif {[dict get $results c${index}_low] >= $low} {
            lappend problems "cycle $index added a pulse: gclk rose to [volts $results c${index}_low] while CLK was low"
        }
    } else {
        set seen "cycle $index off, gclk [volts $results c${index}_peak] peak"
        if {![dict exists $results c${index}_peak]} {
            lappend problems "cycle $index: gclk was not measured"
        } elseif {[dict get $results c${index}_peak] >= $low} {
            lappend problems "cycle $index added a pulse: gclk rose to [volts $results c${index}_peak] with the enable low"
        }
    }
    return [list $seen $problems]
}

# The latch must bring en to the rail that its enable calls for before CLK
# rises again. An en held off its rail by a fighting device still gates the
# clock, but draws static current and has lost part of its noise margin.
# Returns {distance problems}, the distance in volts of en from that rail,
# or "" where it was not measured.
proc glitch::judge_rail {cycle results vdd} {
    variable high_level
    variable low_level
    set index [dict get $cycle index]
    set name  c${index}_en

    if {![dict exists $results $name]} {
        return [list "" [list "cycle $index: en was not measured before the next rising edge of CLK"]]
    }
    set level [dict get $results $name]
    if {[dict get $cycle latched]} {
        set distance [expr {$vdd - $level}]
        set failed   [expr {$level <= $high_level * $vdd}]
        set sense    high
    } else {
        set distance $level
        set failed   [expr {$level >= $low_level * $vdd}]
        set sense    low
    }
    if {$failed} {
        return [list $distance [list "cycle $index left en off its rail: en was [volts $results $name] before the next rising edge of CLK with the enable $sense"]]
    }
    return [list $distance {}]
}

# Returns {delay problems}, the delay in ns from the falling 50 % point of CLK
# to the 50 % crossing of en, or "" where it was not measured.
proc glitch::judge_settling {event results limit} {
    set name e[dict get $event number]_en
    set direction [dict get $event settle]
    set rose [expr {$direction eq "rise" ? "rose" : "fell"}]
    if {![dict exists $results $name]} {
        return [list "" [list "en never $rose through 50 % after the change"]]
    }
    set delay [expr {[dict get $results $name] * 1e9 - [dict get $event fall]}]
    if {$delay < 0} {
        return [list $delay [list [format "en %s %.3f ns before CLK fell, so the latch was open" $rose [expr {-$delay}]]]]
    }
    if {$delay > $limit} {
        return [list $delay [list [format "en took %.3f ns to settle, over the %.3f ns limit" $delay $limit]]]
    }
    return [list $delay {}]
}

# Returns a dict of verdict (PASS or FAIL), line, delay and distance, the
# farthest that en was from its rail.
proc glitch::judge_event {event results vdd limit} {
    set seen {}
    set problems {}
    set distances {}
    foreach cycle [dict get $event cycles] {
        lassign [judge_cycle $cycle $results $vdd] cycle_seen cycle_problems
        lappend seen $cycle_seen
        lappend problems {*}$cycle_problems
        lassign [judge_rail $cycle $results $vdd] distance rail_problems
        lappend distances $distance
        lappend problems {*}$rail_problems
    }
    set delay ""
    set settle_problems {}
    if {[dict get $event settle] ne ""} {
        lassign [judge_settling $event $results $limit] delay settle_problems
        lappend problems {*}$settle_problems
    }

    set verdict [expr {[llength $problems] == 0 ? "PASS" : "FAIL"}]
    set text [expr {$verdict eq "PASS" ? $seen : $problems}]
    if {$delay ne "" && [llength $settle_problems] == 0} {
        lappend text [format "en settled in %.3f ns" $delay]
    }
    set text [join $text ", "]
    set line [format "%s  %-16s  at %.1f ns  %s" $verdict [dict get $event name] [dict get $event offset] $text]
    return [dict create verdict $verdict line $line delay $delay distance [longest $distances]]
}

# The largest delay or distance of a list, ignoring the missing ones
proc glitch::longest {delays} {
    set longest ""
    foreach delay $delays {
        if {$delay ne "" && ($longest eq "" || $delay > $longest)} {
            set longest $delay
        }
    }
    return $longest
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc glitch::main {netlist corner_name liberty folder} {
    variable cell
    variable high_level
    variable low_level
    variable step
    variable maximum_step

    set started [clock milliseconds]
    set corner [cells::corner $corner_name]
    set vdd    [dict get $corner vdd]
    set ports  [dict get [cells::describe $cell] ports]
    check_netlist $netlist $ports
    set settle_limit [low_width $liberty]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "no combined models at $models"
    }

    file mkdir $folder
    set schedule [schedule]
    set events   [dict get $schedule events]
    set deck     [file join $folder deck.sp]
    write_deck $deck $corner [file normalize $netlist] $models $ports $schedule

    # One transient for every event, measured in the same process
    set measures [measures $events $vdd]
    set commands [list [format "tran %s %s 0 %s" [ns $step] [ns [dict get $schedule stop]] [ns $maximum_step]]]
    foreach {name text} $measures {
        lappend commands "meas tran $name $text"
    }
    set session [ngspice::start $deck $folder [file join $folder ngspice.log]]
    set failed [catch {ngspice::command $session $commands} lines]
    ngspice::stop $session
    if {$failed} {
        error $lines
    }
    set results [read_results $lines [dict keys $measures]]

    set failures 0
    set delays {}
    set distances {}
    foreach event $events {
        set judged [judge_event $event $results $vdd $settle_limit]
        puts [dict get $judged line]
        if {[dict get $judged verdict] ne "PASS"} {
            incr failures
        }
        lappend delays [dict get $judged delay]
        lappend distances [dict get $judged distance]
    }

    set longest [longest $delays]
    if {$longest ne ""} {
        puts [format "glitch %s: longest en settling %.3f ns, limit %.3f ns (least CLK low width in %s)" \
            $corner_name $longest $settle_limit [file tail $liberty]]
    }
    set farthest [longest $distances]
    if {$farthest ne ""} {
        set band [expr {min(1.0 - $high_level, $low_level) * $vdd}]
        puts [format "glitch %s: en at most %.3f V from its rail before a rising edge, limit %.3f V" \
            $corner_name $farthest $band]
    }
    puts [format "glitch %s: one transient of %g ns, %.1f s" $corner_name [dict get $schedule stop] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "glitch $corner_name: [llength $events] events, $failures failed"
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh bench/glitch.tcl NETLIST CORNER LIBERTY FOLDER"
        exit 2
    }
    if {[catch {glitch::main {*}$argv} failures]} {
        puts "glitch: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
