# ============================================================================
# pin_energy.tcl  Data pin energy against the Liberty, twin-cell method
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char cells.tcl]
source [file join $root char wave.tcl]
source [file join $root char ngspice.tcl]
source [file join $root char libread.tcl]

namespace eval pin_energy {
    variable slew         0.01
    variable side_slew    0.05
    variable period       30.0
    variable slot_length  60.0
    variable first_slot   30.0
    variable load         0.5e-15
    variable step         0.005
    variable maximum_step 0.05
    variable tolerance    0.15

    # Times within a slot, which opens as CLK falls. The low case toggles
    # the pin inside one low phase. The across case raises it while CLK is
    # high and lowers it in the next low phase, so its rise window holds the
    # master catching up on the new level as CLK falls.
    variable side_time    1.0
    variable cases {
        low    {rise 4.0  fall 9.0  from 3.0  middle 8.5  to 14.0}
        across {rise 18.0 fall 36.0 from 17.0 middle 35.0 to 44.0}
    }
    variable check_time   58.0
}

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

# CLK rises every period from half a period, and falls at every whole period.
# Each data pin of the cell owns one slot. Both instances see the same CLK
# and side pins, and only the toggled instance sees the pin under test move.
# Returns the waves of every source, the slots and the stop time.
proc pin_energy::schedule {description} {
    variable slew
    variable side_slew
    variable period
    variable slot_length
    variable first_slot
    variable side_time
    variable cases

    set initial [dict merge [dict get $description data_path] [dict create D 0]]
    set current [dict create]
    set sides [dict create]
    set toggles [dict create]
    foreach pin [dict get $description inputs] {
        if {$pin ne "CLK"} {
            dict set current $pin [expr {[dict exists $initial $pin] ? [dict get $initial $pin] : 0}]
            dict set sides $pin {}
            dict set toggles $pin {}
        }
    }
    set start_levels $current

    set slots {}
    set start $first_slot
    dict for {pin entry} [dict get $description pin_states] {
        set levels [dict merge [cells::resolve [lindex $entry 1] 0] [dict create $pin 0]]
        dict for {name level} $levels {
            if {$level != [dict get $current $name]} {
                dict lappend sides $name [list [expr {$start + $side_time}] $level $side_slew]
                dict set current $name $level
            }
        }
        dict for {case times} $cases {
            dict lappend toggles $pin [list [expr {$start + [dict get $times rise]}] 1 $slew] \
                                      [list [expr {$start + [dict get $times fall]}] 0 $slew]
        }
        lappend slots [dict create pin $pin start $start]
        set start [expr {$start + $slot_length}]
    }

    # The toggled instance sees the side events and its own toggles, which
    # fall inside the slot after the side events and return the pin to 0.
    set waves [dict create]
    dict for {pin events} $sides {
        set level [dict get $start_levels $pin]
        dict set waves $pin [list $level $events]
        set merged [lsort -real -index 0 [concat $events [dict get $toggles $pin]]]
        dict set waves toggled_$pin [list $level $merged]
    }

    set clock {}
    for {set rise [expr {$period / 2.0}]} {$rise < $start} {set rise [expr {$rise + $period}]} {
        lappend clock [list $rise 1 $side_slew] [list [expr {$rise + $period / 2.0}] 0 $side_slew]
    }
    dict set waves CLK [list 0 $clock]
    return [dict create waves $waves slots $slots stop $start]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Two instances with their own supplies: xtoggled, whose data pins are
# driven by the toggled_ sources, and xstill.
proc pin_energy::write_deck {path corner netlist models description schedule} {
    variable load
    set cell [dict get $description cell]
    set vdd  [dict get $corner vdd]

    set lines {}
    lappend lines "* $cell data pin energy at [dict get $corner name]"
    lappend lines ".lib \"$models\" [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include \"$netlist\""
    foreach instance {toggled still} {
        set nets {}
        foreach port [dict get $description ports] {
            set net [string tolower $port]
            switch -- $port {
                CLK - VGND - VNB {}
                VPB - VPWR - Q   {set net ${net}_$instance}
                default          {if {$instance eq "toggled"} {set net toggled_$net}}
            }
            lappend nets $net
        }
        lappend lines "x$instance [join $nets { }] $cell"
        lappend lines "vvpwr_$instance vpwr_$instance 0 $vdd"
        lappend lines "vvpb_$instance vpb_$instance 0 $vdd"
        lappend lines "cload_$instance q_$instance 0 $load"
    }
    lappend lines "vvgnd vgnd 0 0"
    lappend lines "vvnb vnb 0 0"
    dict for {source wave} [dict get $schedule waves] {
        lassign $wave start events
        lappend lines {*}[wave::source [string tolower $source] $start $events $vdd]
    }
    ngspice::write_deck $path $lines
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

proc pin_energy::ns {value} {
    return [format %.6g [expr {$value * 1e-9}]]
}

# Supply power of the toggled instance less that of the still one, so that
# CLK, the side pins and leakage cancel.
proc pin_energy::power {} {
    set toggled "v(vpwr_toggled)*i(vvpwr_toggled) + v(vpb_toggled)*i(vvpb_toggled)"
    set still   "v(vpwr_still)*i(vvpwr_still) + v(vpb_still)*i(vvpb_still)"
    return "($still) - ($toggled)"
}

proc pin_energy::measures {slots} {
    variable cases
    variable check_time
    set measures {}
    foreach slot $slots {
        set name [string tolower [dict get $slot pin]]
        set start [dict get $slot start]
        dict for {case times} $cases {
            set from   [expr {$start + [dict get $times from]}]
            set middle [expr {$start + [dict get $times middle]}]
            set to     [expr {$start + [dict get $times to]}]
            lappend measures ${name}_${case}_rise "integ difference from=[ns $from] to=[ns $middle]" \
                             ${name}_${case}_fall "integ difference from=[ns $middle] to=[ns $to]"
        }
        foreach instance {toggled still} {
            lappend measures ${name}_q_$instance "find v(q_$instance) at=[ns [expr {$start + $check_time}]]"
        }
    }
    return $measures
}

# Runs the deck and returns pin -> figures: low_rise, low_fall, across_rise
# and across_fall in fJ, and q_toggled and q_still in V.
proc pin_energy::measure {netlist description corner folder} {
    variable step
    variable maximum_step

    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "no combined models at $models"
    }
    ngspice::check_ports $netlist [dict get $description cell] [dict get $description ports]

    file mkdir $folder
    set schedule [schedule $description]
    set deck [file join $folder deck.sp]
    write_deck $deck $corner [file normalize $netlist] $models $description $schedule

    set measures [measures [dict get $schedule slots]]
    set commands [list [format "tran %s %s 0 %s" [ns $step] [ns [dict get $schedule stop]] [ns $maximum_step]]]
    lappend commands "let difference = [power]"
    foreach {name text} $measures {
        lappend commands "meas tran $name $text"
    }
    set session [ngspice::start $deck $folder [file join $folder ngspice.log]]
    set failed [catch {ngspice::command $session $commands} lines]
    ngspice::stop $session
    if {$failed} {
        error $lines
    }
    return [figures [ngspice::parse $lines [dict keys $measures]] [dict get $schedule slots]]
}

# The measurements of each slot, energies turned into fJ. A missing one is
# an error.
proc pin_energy::figures {results slots} {
    variable cases
    set figures [dict create]
    foreach slot $slots {
        set pin [dict get $slot pin]
        set keys {}
        foreach case [dict keys $cases] {
            lappend keys ${case}_rise ${case}_fall
        }
        foreach key [concat $keys {q_toggled q_still}] {
            set name [string tolower $pin]_$key
            if {![dict exists $results $name]} {
                error "ngspice did not measure $name"
            }
            set value [dict get $results $name]
            if {$key in $keys} {
                set value [expr {$value * 1e15}]
            }
            dict set figures $pin $key $value
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# Rise and fall energy of a data pin's entry with the given when, at the
# first slew of its tables, in fJ.
# The pin must have exactly one internal_power group.
proc pin_energy::liberty_energy {path cell pin when} {
    variable slew
    if {![file isfile $path]} {
        error "the Liberty $path does not exist"
    }
    set node [libread::group [libread::cell [libread::read_file $path] $cell] pin $pin]
    set groups {}
    foreach group [libread::groups $node internal_power] {
        if {[libread::attribute $group when ""] eq $when} {
            lappend groups $group
        }
    }
    if {[llength $groups] != 1} {
        error "the pin $pin of $cell in $path has [llength $groups] internal_power groups when \"$when\" where one was expected"
    }
    set energies [dict create]
    foreach edge {rise fall} {
        set table [libread::table [libread::group [lindex $groups 0] ${edge}_power]]
        set index [lindex [dict get $table index_1] 0]
        if {abs($index - $slew) > 1e-9} {
            error "the ${edge}_power table of $pin in $path starts at $index ns where $slew ns was expected"
        }
        dict set energies $edge [expr {[lindex [dict get $table values] 0 0] * 1000.0}]
    }
    return $energies
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

# Returns the problems of one pin. Q must hold at 0 in both instances, and
# the rise and the fall of each case must each lie within the tolerance of
# the Liberty's figure for that edge.
proc pin_energy::judge {figures liberty vdd} {
    variable cases
    variable tolerance
    set problems {}
    foreach instance {toggled still} {
        set level [dict get $figures q_$instance]
        if {$level > 0.1 * $vdd} {
            lappend problems [format "Q of the %s instance was at %.3f V where it must hold 0" $instance $level]
        }
    }
    foreach case [dict keys $cases] {
        foreach edge {rise fall} {
            set energy [dict get $figures ${case}_$edge]
            set expected [dict get $liberty $edge]
            if {$expected <= 0} {
                lappend problems [format "the Liberty gives %.2f fJ for the %s, where it must be positive" $expected $edge]
                continue
            }
            set error [expr {$energy / $expected - 1.0}]
            if {abs($error) > $tolerance} {
                lappend problems [format "%s %s: %.2f fJ is %+.1f %% off the Liberty's %.2f fJ, over %.0f %%" \
                    $case $edge $energy [expr {100 * $error}] $expected [expr {100 * $tolerance}]]
            }
        }
    }
    return $problems
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc pin_energy::main {netlist cell corner_name liberty folder} {
    set started [clock milliseconds]
    set corner [cells::corner $corner_name]
    set description [cells::describe $cell]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set expected [dict create]
    dict for {pin entry} [dict get $description pin_states] {
        dict set expected $pin [liberty_energy $liberty $cell $pin [lindex $entry 0]]
    }
    set figures [measure $netlist $description $corner $folder]

    set failures 0
    dict for {pin liberty} $expected {
        set pin_figures [dict get $figures $pin]
        set problems [judge $pin_figures $liberty [dict get $corner vdd]]
        set verdict [expr {[llength $problems] == 0 ? "PASS" : "FAIL"}]
        if {$verdict ne "PASS"} {
            incr failures
        }
        set seen {}
        foreach edge {rise fall} {
            lappend seen [format "%s %.2f fJ low, %.2f fJ across, %.2f fJ Liberty" $edge \
                [dict get $pin_figures low_$edge] [dict get $pin_figures across_$edge] [dict get $liberty $edge]]
        }
        puts [format "%s  %-4s %s" $verdict $pin [join [concat $seen $problems] {, }]]
    }
    puts [format "pin_energy %s %s: %d pins, %d failed, %.1f s" $cell $corner_name \
        [dict size $expected] $failures [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh bench/pin_energy.tcl NETLIST CELL CORNER LIBERTY FOLDER"
        exit 2
    }
    if {[catch {pin_energy::main {*}$argv} failures]} {
        puts "pin_energy: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
