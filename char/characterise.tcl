# ============================================================================
# characterise.tcl  One cell at one corner, ngspice to a Liberty cell group
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here cells.tcl]
source [file join $here wave.tcl]
source [file join $here search.tcl]
source [file join $here ngspice.tcl]
source [file join $here liberty.tcl]

namespace eval char {
    # First bracket of a search seeded from three neighbours inside the
    # grid, which were seen to predict within 3 ps four times in five
    variable interior_width 0.008

    variable slews            {0.01 0.023 0.053 0.122 0.282 0.651 1.5}
    variable constraint_slews {0.01 0.5 1.5}
    variable side_slew        0.05
    variable step             0.02
    variable maximum_step     0.05
    variable searches         {}
    variable shapes           {}
}

proc char::fail {message} {
    variable job
    error "[dict get $job cell] at [dict get $job corner]: $message"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc char::write_deck {path description corner netlist models} {
    set vdd [dict get $corner vdd]
    set lines {}
    lappend lines "* [dict get $description cell] at [dict get $corner name]"
    lappend lines ".lib \"$models\" [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=$vdd bit=0 enable=0"
    lappend lines ".include \"$netlist\""
    set ports {}
    foreach port [dict get $description ports] {
        lappend ports [string tolower $port]
    }
    lappend lines "xdut $ports [dict get $description cell]"
    lappend lines "vvgnd vgnd 0 0"
    lappend lines "vvnb vnb 0 0"
    lappend lines "vvpb vpb 0 $vdd"
    lappend lines "vvpwr vpwr 0 $vdd"
    foreach pin [dict get $description inputs] {
        set name [string tolower $pin]
        lappend lines "v$name $name 0 pwl(0 0 1 0)"
    }
    lappend lines "cload q 0 1f"

    # The stored bit at the operating point, for leakage and constraint runs
    set sets {}
    dict for {node polarity} [dict get $description state_nodes] {
        set value [expr {$polarity eq "Q" ? "{vdd*bit}" : "{vdd-vdd*bit}"}]
        lappend sets "v(xdut.$node)=$value"
    }
    dict for {node polarity} [dict get $description enable_nodes] {
        set value [expr {$polarity eq "E" ? "{vdd*enable}" : "{vdd-vdd*enable}"}]
        lappend sets "v(xdut.$node)=$value"
    }
    lappend sets "v(q)={vdd*bit}"
    lappend lines ".nodeset [join $sets { }]"
    ngspice::write_deck $path $lines
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# pins: pin -> {start events}; every input not named is held at 0.
proc char::sources {pins} {
    variable job
    set vdd [dict get $job vdd]
    set commands {}
    foreach pin [dict get $job description inputs] {
        set start 0
        set events {}
        if {[dict exists $pins $pin]} {
            lassign [dict get $pins $pin] start events
        }
        if {[llength $events] == 0} {
            set points [list 0 [expr {$start * $vdd}] 1 [expr {$start * $vdd}]]
        } else {
            set points [wave::pwl $start $events $vdd]
        }
        lappend commands "alter @v[string tolower $pin]\[pwl\] = \[ [join $points { }] \]"
    }
    return $commands
}

proc char::supply_power {} {
    return "-(v(vpwr)*i(vvpwr) + v(vpb)*i(vvpb))"
}

proc char::run {pins load stop measures} {
    variable job
    variable step
    variable maximum_step
    set setup [sources $pins]
    lappend setup "alter cload = [format %.6g [expr {$load * 1e-12}]]"
    set results [ngspice::transient [dict get $job session] $setup \
        [expr {$step * 1e-9}] [expr {$stop * 1e-9}] [expr {$maximum_step * 1e-9}] \
        $measures [list power [supply_power]]]
    return $results
}

proc char::ns {value} {
    return [format %.6g [expr {$value * 1e-9}]]
}

# Measure texts
proc char::delay_measure {from direction} {
    variable job
    set half [expr {[dict get $job vdd] / 2.0}]
    return "trig v(clk) val=$half td=[ns $from] rise=1 targ v(q) val=$half td=[ns $from] $direction=1"
}

proc char::slew_measure {from direction} {
    variable job
    set vdd [dict get $job vdd]
    set low  [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    if {$direction eq "rise"} {
        return "trig v(q) val=$low td=[ns $from] rise=1 targ v(q) val=$high td=[ns $from] rise=1"
    }
    return "trig v(q) val=$high td=[ns $from] fall=1 targ v(q) val=$low td=[ns $from] fall=1"
}

proc char::energy_measure {from to} {
    return "integ power from=[ns $from] to=[ns $to]"
}

proc char::level_measure {at} {
    return "find v(q) at=[ns $at]"
}

proc char::require {results names context} {
    foreach name $names {
        if {![dict exists $results $name]} {
            fail "$context: ngspice did not measure $name"
        }
    }
}

# Stored bit from a level of Q, which must be near a rail.
proc char::bit {volts context} {
    variable job
    set vdd [dict get $job vdd]
    if {$volts > 0.9 * $vdd} {
        return 1
    }
    if {$volts < 0.1 * $vdd} {
        return 0
    }
    fail "$context: Q is at $volts V, between the rails"
}

# Energy of a window less the cell's mean leakage over it, in fJ. The
# leakage comes from the operating points, because the supply current in a
# transient is not quiet for microseconds after an edge.
proc char::window_energy {results name from to} {
    variable job
    set energy [dict get $results $name]
    set leak [expr {[dict get $job leakage] * 1e-9}]
    return [expr {($energy - $leak * ($to - $from) * 1e-9) * 1e15}]
}

# ----------------------------------------------------------------------------
# Clock-to-Q, its energy and the enabled clock
# ----------------------------------------------------------------------------

# Clock edges rise every 10 ns from 2 ns, and the first stores a 0. In the
# full run D rises before the third edge and falls before the fifth, so Q
# holds at 0, rises, holds at 1 and falls; the held edges are the references
# that the Q arc energy is taken over. Q stays put on a held edge, so its
# load hardly matters there, and the other loads of a slew take the
# references of the first and run only the rising and falling edges.
# The energy of an edge is taken from 1.5 ns before it to 1.5 ns after CLK
# falls, and D and the side pins change 1.75 ns before the next edge's window
# opens: a gated cell's master follows D while CLK is low, and at
# ss_100C_1v60 it was still switching 0.5 ns after the change.
proc char::arc_run {slew load {references {}}} {
    variable job
    variable side_slew
    set description [dict get $job description]
    set vdd [dict get $job vdd]

    if {[llength $references] == 0} {
        set edges {2 12 22 32 42}
        set levels {0 1 1 0}
        lassign {22 42 12 32} rise_edge fall_edge held_low held_high
    } else {
        set edges {2 12 22}
        set levels {1 0}
        lassign {12 22} rise_edge fall_edge
    }

    set clock_events {}
    foreach edge $edges {
        lappend clock_events [list $edge 1 $slew] [list [expr {$edge + 5}] 0 $slew]
    }
    set pins [dict create CLK [list 0 $clock_events]]
    dict for {pin level} [dict get $description data_path] {
        dict set pins $pin [list $level {}]
    }
    dict set pins D [list 0 [list [list [expr {$rise_edge - 3.25}] 1 $side_slew] [list [expr {$fall_edge - 3.25}] 0 $side_slew]]]

    set measures [list \
        rise_delay [delay_measure [expr {$rise_edge - 1}] rise] rise_slew [slew_measure [expr {$rise_edge - 1}] rise] \
        fall_delay [delay_measure [expr {$fall_edge - 1}] fall] fall_slew [slew_measure [expr {$fall_edge - 1}] fall]]
    set names {}
    foreach edge [lrange $edges 1 end] {
        lappend measures q$edge [level_measure [expr {$edge + 7}]]
        lappend names q$edge
    }
    foreach edge [lrange $edges 1 end] {
        lappend measures e${edge}r [energy_measure [expr {$edge - 1.5}] [expr {$edge + 3}]]
        lappend measures e${edge}f [energy_measure [expr {$edge + 3}] [expr {$edge + 6.5}]]
    }
    set results [run $pins $load [expr {[lindex $edges end] + 7.5}] $measures]
    set context "clock-to-Q run at slew $slew ns and load $load pF"
    require $results [dict keys [dict create {*}$measures]] $context

    set seen {}
    foreach name $names {
        lappend seen [bit [dict get $results $name] $context]
    }
    if {$seen ne $levels} {
        fail "$context: Q went through $seen where $levels was expected"
    }

    set energy [dict create]
    foreach edge [lrange $edges 1 end] {
        dict set energy $edge [expr {[window_energy $results e${edge}r [expr {$edge - 1.5}] [expr {$edge + 3}]]
                                   + [window_energy $results e${edge}f [expr {$edge + 3}] [expr {$edge + 6.5}]]}]
    }
    if {[llength $references] == 0} {
        set references [list [dict get $energy $held_low] [dict get $energy $held_high]]
    }
    lassign $references low high
    set load_energy [expr {$load * 1e-12 * $vdd * $vdd * 1e15}]

    return [dict create \
        rise_delay [expr {[dict get $results rise_delay] * 1e9}] \
        fall_delay [expr {[dict get $results fall_delay] * 1e9}] \
        rise_slew  [expr {[dict get $results rise_slew] * 1e9}] \
        fall_slew  [expr {[dict get $results fall_slew] * 1e9}] \
        rise_energy [expr {[dict get $energy $rise_edge] - $low - $load_energy}] \
        fall_energy [expr {[dict get $energy $fall_edge] - $high}] \
        references $references]
}

# ----------------------------------------------------------------------------
# Clock energy with Q unchanged, and the clock pin's charge
# ----------------------------------------------------------------------------

# Q is stored at 0 on the first edge; the side pins then take the state and
# the next two edges are measured and averaged.
proc char::clock_run {slew state} {
    variable job
    variable side_slew
    set description [dict get $job description]

    set clock_events {}
    foreach edge {2 12 22} {
        lappend clock_events [list $edge 1 $slew] [list [expr {$edge + 5}] 0 $slew]
    }
    set pins [dict create CLK [list 0 $clock_events]]
    set levels [cells::resolve $state 0]
    set initial [dict merge [dict get $description data_path] [dict create D 0]]
    foreach pin [dict get $description inputs] {
        if {$pin eq "CLK"} {
            continue
        }
        set start [expr {[dict exists $initial $pin] ? [dict get $initial $pin] : 0}]
        set target [expr {[dict exists $levels $pin] ? [dict get $levels $pin] : $start}]
        dict set pins $pin [list $start [list [list 8.75 $target $side_slew]]]
    }

    set measures [list q1 [level_measure 19] q2 [level_measure 29.4]]
    foreach edge {12 22} {
        lappend measures e${edge}r [energy_measure [expr {$edge - 1.5}] [expr {$edge + 3}]]
        lappend measures e${edge}f [energy_measure [expr {$edge + 3}] [expr {$edge + 6.5}]]
        lappend measures c${edge}r "integ i(vclk) from=[ns [expr {$edge - 1.5}]] to=[ns [expr {$edge + 3}]]"
        lappend measures c${edge}f "integ i(vclk) from=[ns [expr {$edge + 3}]] to=[ns [expr {$edge + 6.5}]]"
    }
    set results [run $pins 0.0005 29.5 $measures]
    set context "clock energy run at slew $slew ns in state $state"
    require $results [dict keys [dict create {*}$measures]] $context
    foreach name {q1 q2} {
        if {[bit [dict get $results $name] $context] != 0} {
            fail "$context: Q changed where it must hold"
        }
    }

    set vdd [dict get $job vdd]
    set rise 0.0
    set fall 0.0
    set rise_charge 0.0
    set fall_charge 0.0
    foreach edge {12 22} {
        set rise [expr {$rise + 0.5 * [window_energy $results e${edge}r [expr {$edge - 1.5}] [expr {$edge + 3}]]}]
        set fall [expr {$fall + 0.5 * [window_energy $results e${edge}f [expr {$edge + 3}] [expr {$edge + 6.5}]]}]
        set rise_charge [expr {$rise_charge - 0.5 * [dict get $results c${edge}r]}]
        set fall_charge [expr {$fall_charge + 0.5 * [dict get $results c${edge}f]}]
    }
    return [dict create rise_energy $rise fall_energy $fall \
        rise_capacitance [expr {$rise_charge / $vdd * 1e12}] \
        fall_capacitance [expr {$fall_charge / $vdd * 1e12}]]
}

# ----------------------------------------------------------------------------
# Data pin energy and capacitance
# ----------------------------------------------------------------------------

# CLK stays low after the first edge, so every pin toggles the master while
# Q holds. Each pin has 20 ns: the side pins settle, then it rises at 5 ns
# and falls at 12 ns into its slot.
proc char::pin_run {slew} {
    variable job
    variable side_slew
    set description [dict get $job description]

    set pins [dict create CLK [list 0 [list [list 2 1 $side_slew] [list 7 0 $side_slew]]]]
    set current [dict merge [dict create] [dict get $description data_path]]
    dict set current D 0
    set events [dict create]
    foreach pin [dict get $description inputs] {
        if {$pin ne "CLK"} {
            dict set events $pin {}
        }
    }

    set entries {}
    dict for {pin entry} [dict get $description pin_states] {
        lappend entries pins $pin $entry
    }
    dict for {pin entry} [dict get $description idle_states] {
        lappend entries idle $pin $entry
    }

    set measures [list]
    set slot 10
    set slots {}
    foreach {group pin entry} $entries {
        lassign $entry when state
        set levels [dict merge [cells::resolve $state 0] [dict create $pin 0]]
        dict for {name level} $levels {
            set old [expr {[dict exists $current $name] ? [dict get $current $name] : 0}]
            if {$level != $old} {
                dict lappend events $name [list [expr {$slot + 1}] $level $side_slew]
            }
            dict set current $name $level
        }
        dict lappend events $pin [list [expr {$slot + 5}] 1 $slew] [list [expr {$slot + 12}] 0 $slew]
        dict set current $pin 0

        set name ${group}_[string tolower $pin]
        set source v[string tolower $pin]
        lappend measures ${name}_er [energy_measure [expr {$slot + 3}] [expr {$slot + 10}]]
        lappend measures ${name}_ef [energy_measure [expr {$slot + 10}] [expr {$slot + 17}]]
        lappend measures ${name}_cr "integ i($source) from=[ns [expr {$slot + 3}]] to=[ns [expr {$slot + 10}]]"
        lappend measures ${name}_cf "integ i($source) from=[ns [expr {$slot + 10}]] to=[ns [expr {$slot + 17}]]"
        lappend measures ${name}_q [level_measure [expr {$slot + 19}]]
        lappend slots $group $pin $slot
        incr slot 20
    }

    set initial [dict merge [dict get $description data_path] [dict create D 0]]
    dict for {pin list} $events {
        set start [expr {[dict exists $initial $pin] ? [dict get $initial $pin] : 0}]
        dict set pins $pin [list $start $list]
    }
    set results [run $pins 0.0005 $slot $measures]
    set context "data pin run at slew $slew ns"
    require $results [dict keys [dict create {*}$measures]] $context

    set vdd [dict get $job vdd]
    set figures [dict create pins {} idle {}]
    foreach {group pin slot} $slots {
        set name ${group}_[string tolower $pin]
        if {[bit [dict get $results ${name}_q] $context] != 0} {
            fail "$context: Q changed while $pin toggled with CLK low"
        }
        dict set figures $group $pin rise_energy [window_energy $results ${name}_er [expr {$slot + 3}] [expr {$slot + 10}]]
        dict set figures $group $pin fall_energy [window_energy $results ${name}_ef [expr {$slot + 10}] [expr {$slot + 17}]]
        dict set figures $group $pin rise_capacitance [expr {-[dict get $results ${name}_cr] / $vdd * 1e12}]
        dict set figures $group $pin fall_capacitance [expr {[dict get $results ${name}_cf] / $vdd * 1e12}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# Operating points with the stored bit set through the deck's nodesets.
# Every source counts, wells and inputs included.
proc char::leakage {} {
    variable job
    set description [dict get $job description]
    set vdd [dict get $job vdd]
    set inputs [dict get $description inputs]
    set count [llength $inputs]

    set currents {i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)}
    set voltages [list $vdd $vdd 0 0]
    foreach pin $inputs {
        lappend currents "i(v[string tolower $pin])"
    }

    # States are visited grouped by their enable, to reset the nodesets of a
    # gated cell once a group, and are listed in the order of their codes.
    set groups [dict create 0 {} 1 {}]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels [dict create]
        set alters {}
        set terms {}
        for {set i 0} {$i < $count} {incr i} {
            set pin [lindex $inputs $i]
            set level [expr {($code >> ($count - 1 - $i)) & 1}]
            dict set levels $pin $level
            lappend alters "alter v[string tolower $pin] dc=[expr {$level * $vdd}]"
            lappend terms [expr {$level ? $pin : "!$pin"}]
        }
        dict lappend groups [cells::enable $description $levels] \
            [list $code [dict values $levels] $alters $terms]
    }

    set states {}
    foreach stored {0 1} {
        set found [dict create]
        foreach enable {0 1} {
            foreach entry [dict get $groups $enable] {
                lassign $entry code levels commands when
                store $stored $enable
                lappend when [expr {$stored ? "Q" : "!Q"}]
                lappend commands "op" "print v(q) [join $currents { }]" "destroy all"
                set values [ngspice::parse [ngspice::command [dict get $job session] $commands] [concat v(q) $currents]]
                set context "leakage state [join $when &]"
                foreach name [concat v(q) $currents] {
                    if {![dict exists $values $name]} {
                        fail "$context: ngspice printed no $name"
                    }
                }
                if {[bit [dict get $values v(q)] $context] != $stored} {
                    fail "$context: the operating point lost the stored bit"
                }
                set power 0.0
                foreach current $currents volts [concat $voltages $levels] {
                    set power [expr {$power - $volts * [dict get $values $current]}]
                }
                dict set found $code [list [join $when &] [expr {$power * 1e9}]]
            }
        }
        foreach code [lsort -integer [dict keys $found]] {
            lappend states [dict get $found $code]
        }
    }
    return $states
}

# ----------------------------------------------------------------------------
# Constraint runs
# ----------------------------------------------------------------------------

# A run starts from the operating point with CLK high, as after the rising
# edge that stored the bit: the deck's nodesets hold it in the master and
# the slave, and a gated cell's enable latch holds the enable of the pins'
# levels before the data edge. CLK falls a low phase ahead of the edge under
# test, which opens the master and the enable latch as a real clock does.
# The run ends 6 ns after that edge, with CLK still high, where the stored
# bit is read. Only the gap between the data edge and the clock edge depends
# on the offset.
#
# The low phase is needed because the clock NAND of a gated cell has an
# internal node (nna) that floats while CLK is low and is still charging
# several ns after CLK falls. From a settled low phase, as an operating
# point with CLK low gives, the setup of SCE falling with DE low came out
# 6 ps to 10 ps short at ss_100C_1v60 of what a 4 ns low phase needs. A
# constraint therefore holds for a low phase of at least 4 ns before the
# edge.
#
# The long tail is for the enable latch of a gated cell: at ss_100C_1v60,
# with DE rising 0.75 ns before a 500 ps clock edge, it resolves and stores
# DE more than 2.5 ns after the edge.
namespace eval char {
    variable lead      0.3
    variable low_phase 4.0
    variable tail      6.0
    variable margin    0.5
}

# Each stored bit and enable has its own ngspice process, started when first
# needed, because moving a process to another state reloads the circuit
# (0.3 s) and a search visits both bits at every grid point.
proc char::store {bit {enable 0}} {
    variable job
    set key [list $bit $enable]
    if {![dict exists $job sessions $key]} {
        set folder [dict get $job folder]
        set log [file join $folder [expr {$enable ? "ngspice_q${bit}_enabled.log" : "ngspice_q$bit.log"}]]
        set session [ngspice::start [dict get $job deck] $folder $log]
        if {$key ne {0 0}} {
            ngspice::command $session [list "alterparam bit=$bit" "alterparam enable=$enable" "reset"]
        }
        dict set job sessions $key $session
    }
    dict set job session [dict get $job sessions $key]
    dict set job stored $key
}

# Times of the clock edge and the data edge for an offset, both as late as
# their ramps need and no later.
proc char::edge_times {kind offset data_slew clock_slew} {
    variable lead
    variable low_phase
    set clock_half [expr {[wave::ramp_time $clock_slew] / 2.0}]
    set data_half  [expr {[wave::ramp_time $data_slew] / 2.0}]
    set sign [expr {$kind eq "setup" ? -1 : 1}]
    set edge [expr {max($lead + $clock_half + $low_phase, $lead + $data_half - $sign * $offset)}]
    return [list $edge [expr {$edge + $sign * $offset}]]
}

proc char::constraint_pins {case pin edge kind offset data_slew clock_slew} {
    variable low_phase
    lassign $case level stored side expected toggles
    lassign [edge_times $kind $offset $data_slew $clock_slew] clock_time data_time

    set pins [dict create CLK [list 1 [list [list [expr {$clock_time - $low_phase}] 0 $clock_slew] \
        [list $clock_time 1 $clock_slew]]]]
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set after  [expr {!$before}]
    dict for {name level} $side {
        dict set pins $name [list $level {}]
    }
    dict set pins $pin [list $before [list [list $data_time $after $data_slew]]]
    return [list $pins $clock_time $data_time]
}

# Reads Q at the start, the stored bit late, the extremes of Q after the
# edge and, where Q switches, the clock-to-Q delay from the edge.
proc char::judged_run {pins edge stop direction} {
    variable job
    set measures [list \
        start [level_measure 0.05] \
        late  [level_measure [expr {$stop - 0.1}]] \
        low   "min v(q) from=[ns [expr {$edge - 0.2}]] to=[ns $stop]" \
        high  "max v(q) from=[ns [expr {$edge - 0.2}]] to=[ns $stop]"]
    if {$direction ne ""} {
        lappend measures delay [delay_measure [expr {$edge - 0.1}] $direction]
    }
    set results [run $pins 0.0035 $stop $measures]
    require $results {start late low high} "run with the edge at $edge ns"
    if {[bit [dict get $results start] "run with the edge at $edge ns"] != [lindex [dict get $job stored] 0]} {
        fail "the run with the edge at $edge ns did not start from the stored bit"
    }
    set measured [dict create \
        bit  [expr {[dict get $results late] > [dict get $job vdd] / 2.0}] \
        low  [dict get $results low] \
        high [dict get $results high]]
    if {[dict exists $results delay]} {
        dict set measured delay [expr {[dict get $results delay] * 1e9}]
    }
    return $measured
}

# reference is the settled clock-to-Q of a run in which Q must switch. Such
# a run ends once its push-out is decided, a margin after the latest
# passing crossing; a run in which Q must hold keeps the long tail.
proc char::constraint_run {case pin edge kind offset data_slew clock_slew {reference ""}} {
    variable tail
    variable margin
    variable job
    lassign $case level stored side expected toggles
    set before [dict merge $side [dict create $pin [expr {$edge eq "rise" ? 0 : 1}]]]
    store $stored [cells::enable [dict get $job description] $before]
    lassign [constraint_pins $case $pin $edge $kind $offset $data_slew $clock_slew] pins clock_time data_time
    set data_end [expr {$data_time + [wave::ramp_time $data_slew] / 2.0}]
    set length $tail
    if {$toggles && $reference ne ""} {
        set length [expr {$margin + $search::pushout * $reference}]
    }
    set stop [expr {max($clock_time + $length, $data_end + 0.5)}]
    return [judged_run $pins $clock_time $stop [expr {$toggles ? ($expected ? "rise" : "fall") : ""}]]
}

# Settled clock-to-Q for each clock slew, with data long before the edge.
proc char::settled {clock_slew stored} {
    variable job
    set case [list [expr {!$stored}] $stored [dict remove [dict get $job description data_path] D] [expr {!$stored}] 1]
    set edge [expr {$stored ? "fall" : "rise"}]
    set measured [constraint_run $case D $edge setup 2.0 0.05 $clock_slew]
    if {![dict exists $measured delay] || [dict get $measured bit] != !$stored} {
        fail "the settled run at clock slew $clock_slew ns did not switch Q"
    }
    return [dict get $measured delay]
}

# The judgement of one case at an offset, as a command prefix that takes
# the offset and returns {pass metric}
proc char::evaluator {case pin edge kind data_slew clock_slew settled} {
    variable job
    lassign $case level stored side expected toggles
    set reference [expr {$toggles ? [dict get $settled [expr {$expected ? "rise" : "fall"}]] : 1.0}]
    set expectation [dict create bit $expected toggles $toggles]
    return [list apply {{case pin edge kind data_slew clock_slew expectation reference vdd offset} {
        set measured [char::constraint_run $case $pin $edge $kind $offset $data_slew $clock_slew $reference]
        return [search::judge $measured $expectation $reference $vdd]
    }} $case $pin $edge $kind $data_slew $clock_slew $expectation $reference [dict get $job vdd]]
}

proc char::constraint_search {case pin edge kind data_slew clock_slew seed settled {width ""}} {
    lassign $case level stored side
    set evaluate [evaluator $case $pin $edge $kind $data_slew $clock_slew $settled]
    set label "$kind of $pin $edge storing $level with [join [lmap {name value} $side {string cat $name=$value}] { }] at data slew $data_slew ns and clock slew $clock_slew ns"
    return [find $evaluate $seed $label $width]
}

# Runs a search, failing the job where it does not close, and keeps its
# answer, steps and runs for the job's record. Returns {offset steps runs}.
proc char::find {evaluate seed label {width ""}} {
    variable searches
    if {[catch {search::run $evaluate $seed $label $width} result]} {
        fail $result
    }
    lassign $result offset steps runs
    set first [expr {$width eq "" ? $search::bracket : $width}]
    lappend searches [format "%-90s %9.4f ns %2d steps %2d runs from %9.4f ns in %2.0f ps" \
        $label $offset $steps $runs $seed [expr {$first * 1000}]]
    return $result
}

# ----------------------------------------------------------------------------
# Pulse width
# ----------------------------------------------------------------------------

# A high pulse must let the slave take the new bit before CLK falls; a low
# pulse must let the master take it before CLK rises. A run starts with CLK
# high, as after the edge that stored the bit, and the pins stand at the
# case's levels throughout. A high pulse follows a low phase as long as
# that of the constraint runs. Before a low pulse a gated cell's enable
# latch holds the case's enable through the first high phase.
proc char::pulse_run {level width clock_slew case} {
    variable job
    variable lead
    variable low_phase
    lassign $case stored side enable
    store $stored $enable

    set half [expr {[wave::ramp_time $clock_slew] / 2.0}]
    set fall [expr {$lead + $half}]
    if {$level eq "high"} {
        set edge [expr {$fall + $low_phase}]
        set events [list [list $fall 0 $clock_slew] [list $edge 1 $clock_slew] \
            [list [expr {$edge + $width}] 0 $clock_slew]]
        set stop [expr {$edge + $width + $half + 1.5}]
    } else {
        set edge [expr {$fall + $width}]
        set events [list [list $fall 0 $clock_slew] [list $edge 1 $clock_slew]]
        set stop [expr {$edge + $half + 1.5}]
    }
    set pins [dict create CLK [list 1 $events]]
    dict for {pin value} $side {
        dict set pins $pin [list $value {}]
    }
    return [judged_run $pins $edge $stop [expr {$stored ? "fall" : "rise"}]]
}

# The judgement of one case at a width, as a command prefix that takes the
# width and returns {pass metric}
proc char::pulse_evaluator {level clock_slew settled case} {
    variable job
    set expected [expr {![lindex $case 0]}]
    set reference [dict get $settled $clock_slew [expr {$expected ? "rise" : "fall"}]]
    set expectation [dict create bit $expected toggles 1]
    return [list apply {{level clock_slew case expectation reference vdd width} {
        if {$width <= 0} {
            return [list 0 ""]
        }
        set measured [char::pulse_run $level $width $clock_slew $case]
        return [search::judge $measured $expectation $reference $vdd]
    }} $level $clock_slew $case $expectation $reference [dict get $job vdd]]
}

proc char::pulse_search {level clock_slew seed settled case} {
    variable job
    lassign $case stored side enable
    set label "$level pulse width storing [expr {!$stored}] with [join [lmap {name value} $side {string cat $name=$value}] { }]"
    if {[dict size [dict get $job description enable_nodes]] > 0} {
        append label " gate [expr {$enable ? "open" : "shut"}] before"
    }
    append label " at clock slew $clock_slew ns"
    return [find [pulse_evaluator $level $clock_slew $settled $case] $seed $label]
}

# The greatest width over the cases, by worst_of. Returns {width worst}.
proc char::worst_pulse {cases level clock_slew seed settled} {
    set search [list apply {{level clock_slew settled case seed} {
        lindex [char::pulse_search $level $clock_slew $seed $settled $case] 0
    }} $level $clock_slew $settled]
    set check [list apply {{level clock_slew settled case width} {
        lindex [{*}[char::pulse_evaluator $level $clock_slew $settled $case] $width] 0
    }} $level $clock_slew $settled]
    return [worst_of $cases $seed $search $check]
}

# ----------------------------------------------------------------------------
# Constraint grid
# ----------------------------------------------------------------------------

# Seeds come from the neighbouring points: along a row from the last point
# and the step seen in the row above, and down the first column from the
# points above. The first row and column have no second neighbour to predict
# the step, so they take it from the last grid of the same kind where there
# is one.
proc char::grid_seed {results kind row column} {
    if {$row == 0 && $column == 0} {
        return [expr {$kind eq "setup" ? 0.15 : 0.0}]
    }
    if {$column == 0} {
        set above [dict get $results [list [expr {$row - 1}] 0]]
        if {$row >= 2} {
            return [expr {2 * $above - [dict get $results [list [expr {$row - 2}] 0]]}]
        }
        return [expr {$above + ($kind eq "setup" ? -0.12 : 0.12)}]
    }
    set left [dict get $results [list $row [expr {$column - 1}]]]
    if {$row > 0} {
        set above      [dict get $results [list [expr {$row - 1}] $column]]
        set above_left [dict get $results [list [expr {$row - 1}] [expr {$column - 1}]]]
        return [expr {$left + $above - $above_left}]
    }
    if {$column >= 2} {
        return [expr {2 * $left - [dict get $results [list $row [expr {$column - 2}]]]}]
    }
    return [expr {$left + ($kind eq "setup" ? 0.12 : -0.12)}]
}

# Every case of a constraint with each state of the other pins, one
# variant each. A select pin has a case for each stored level.
proc char::variants {cases} {
    set variants {}
    foreach case $cases {
        foreach side [lindex $case 2] {
            lappend variants [lreplace $case 2 2 $side]
        }
    }
    if {[llength $variants] == 0} {
        return {}
    }
    return [order $variants [lindex $variants 0]]
}

# The worst variant or pulse case first, except that a window variant never
# leads: a search seeded below its window would pass there and never find
# it. A pulse case has no window flag.
proc char::order {variants worst} {
    set rest [lsearch -all -inline -exact -not $variants $worst]
    set plain {}
    set windows {}
    foreach variant [concat [list $worst] $rest] {
        if {[lindex $variant 5] eq "1"} {
            lappend windows $variant
        } else {
            lappend plain $variant
        }
    }
    if {[llength $plain] == 0} {
        error "every variant fails only in a window of offsets, so none can lead the search"
    }
    return [concat $plain $windows]
}

# The first variant is searched, every other one is run once at that
# answer and searched only where it fails there, so that the limit holds
# for all of them for little more than one search. search is called with a
# variant and a seed and returns an offset, check with a variant and an
# offset and returns whether it passes. Returns {offset worst}.
proc char::worst_of {variants seed search check} {
    set worst [lindex $variants 0]
    set offset [{*}$search $worst $seed]
    foreach variant [lrange $variants 1 end] {
        if {[{*}$check $variant $offset]} {
            continue
        }
        set other [{*}$search $variant $offset]
        if {$other > $offset} {
            set offset $other
            set worst $variant
        }
    }
    return [list $offset $worst]
}

# width is the first bracket of the first search. A variant that fails at
# the answer is searched from there with the full bracket, because its own
# limit may lie well above. A window variant passes below its window too,
# so its ladder starts at the failing answer itself and only climbs.
proc char::worst_variant {variants pin edge kind data_slew clock_slew seed settled {width ""}} {
    set search [list apply {{pin edge kind data_slew clock_slew settled first width variant seed} {
        if {$variant ne $first} {
            set width ""
            if {[lindex $variant 5] eq "1"} {
                set seed [expr {$seed + $search::bracket / 2.0}]
            }
        }
        lindex [char::constraint_search $variant $pin $edge $kind $data_slew $clock_slew $seed $settled $width] 0
    }} $pin $edge $kind $data_slew $clock_slew $settled [lindex $variants 0] $width]
    set check [list apply {{pin edge kind data_slew clock_slew settled variant offset} {
        char::passes $variant $pin $edge $kind $offset $data_slew $clock_slew $settled
    }} $pin $edge $kind $data_slew $clock_slew $settled]
    return [worst_of $variants $seed $search $check]
}

proc char::passes {variant pin edge kind offset data_slew clock_slew settled} {
    return [lindex [{*}[evaluator $variant $pin $edge $kind $data_slew $clock_slew $settled] $offset] 0]
}

# Returns {clock_slew data_slew} -> offset, the greatest over the variants.
# The variant that was worst at a point is searched first at the next. A
# point inside the grid is seeded from three neighbours and starts from a
# narrow bracket; the others start from the full one. Along the first row
# and column a hold moves against the setup of the same pin and edge, by
# about as much, so a hold grid takes its steps from that setup grid turned
# over.
proc char::constraint_grid {variants pin edge kind settled} {
    variable constraint_slews
    variable shapes
    variable interior_width
    set results [dict create]
    set grid [dict create]
    set setup [list $pin setup $edge]
    set row 0
    foreach clock_slew $constraint_slews {
        set column 0
        foreach data_slew $constraint_slews {
            set here [list $row $column]
            set width ""
            if {$row + $column > 0 && ($row == 0 || $column == 0) && $kind eq "hold" && [dict exists $shapes $setup]} {
                set shape [dict get $shapes $setup]
                set seed [expr {[dict get $results {0 0}] - [dict get $shape $here] + [dict get $shape {0 0}]}]
            } elseif {$row + $column > 0 && ($row == 0 || $column == 0) && [dict exists $shapes $kind]} {
                # The last grid of this kind gives the step from the corner
                set shape [dict get $shapes $kind]
                set seed [expr {[dict get $results {0 0}] + [dict get $shape $here] - [dict get $shape {0 0}]}]
            } else {
                set seed [grid_seed $results $kind $row $column]
                if {$row > 0 && $column > 0} {
                    set width $interior_width
                }
            }
            lassign [worst_variant $variants $pin $edge $kind $data_slew $clock_slew $seed \
                [dict get $settled $clock_slew] $width] offset worst
            set variants [order $variants $worst]
            dict set results $here $offset
            dict set grid [list $clock_slew $data_slew] $offset
            incr column
        }
        incr row
    }
    dict set shapes $kind $results
    dict set shapes [list $pin $kind $edge] $results
    return $grid
}

# ----------------------------------------------------------------------------
# Job
# ----------------------------------------------------------------------------

# Writes the deck and starts the first ngspice process
proc char::open_job {cell corner_name netlist folder} {
    variable job
    set corner [cells::corner $corner_name]
    set description [cells::describe $cell]
    set job [dict create cell $cell corner $corner_name vdd [dict get $corner vdd] description $description]

    if {![file isfile $netlist]} {
        fail "no extracted netlist at $netlist"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        fail "no combined models at $models"
    }
    file mkdir $folder
    set deck [file join $folder deck.sp]
    write_deck $deck $description $corner [file normalize $netlist] $models
    dict set job deck $deck
    dict set job folder $folder
    store 0
}

# Stops every ngspice process of the job. Returns {transients cpu_seconds}.
proc char::close_job {} {
    variable job
    set transients 0
    set seconds 0.0
    dict for {state session} [dict get $job sessions] {
        incr transients [ngspice::transients $session]
        set seconds [expr {$seconds + [ngspice::cpu $session]}]
        ngspice::stop $session
    }
    dict set job sessions {}
    return [list $transients $seconds]
}

proc char::main {cell corner_name netlist lef folder} {
    variable job
    variable slews
    variable constraint_slews

    set started [clock milliseconds]
    open_job $cell $corner_name $netlist $folder
    set area [liberty::lef_area $lef $cell]
    set corner [cells::corner $corner_name]
    set description [dict get $job description]

    set figures [dict create corner $corner description $description]

    # Leakage first, because alterparam and reset undo the alters
    set states [leakage]
    dict set figures leakage $states
    set total 0.0
    foreach state $states {
        set total [expr {$total + [lindex $state 1]}]
    }
    dict set job leakage [expr {$total / [llength $states]}]

    # Clock-to-Q tables and the Q arc energy. The default time-step control
    # makes fast output slews up to 5 % slow, so these runs take a tighter
    # one.
    ngspice::command [dict get $job session] [list "option trtol=1"]
    foreach slew $slews {
        set references {}
        foreach load [dict get $description loads] {
            set arc [arc_run $slew $load $references]
            set references [dict get $arc references]
            dict set figures arcs $slew $load [dict remove $arc references]
        }
    }

    ngspice::command [dict get $job session] [list "option trtol=7"]

    # Clock energy in each state
    foreach slew $slews {
        foreach entry [dict get $description clock_states] {
            lassign $entry when state
            dict set figures clock $when $slew [clock_run $slew $state]
        }
    }

    # Data pins
    foreach slew $slews {
        set measured [pin_run $slew]
        dict set figures pins $slew [dict get $measured pins]
        dict set figures idle $slew [dict get $measured idle]
    }

    # Settled delays, pulse widths and constraints
    set settled [dict create]
    foreach stored {0 1} {
        set direction [expr {$stored ? "fall" : "rise"}]
        foreach clock_slew $constraint_slews {
            dict set settled $clock_slew $direction [settled $clock_slew $stored]
        }
    }

    # Each width is the greatest over every case of its level, and the case
    # that was worst at one clock slew is searched first at the next.
    foreach level {high low} {
        set cases [cells::pulse_cases $description $level]
        set widths {}
        foreach clock_slew $constraint_slews {
            set seed [expr {[llength $widths] == 0 ? 0.3 : [lindex $widths end]}]
            lassign [worst_pulse $cases $level $clock_slew $seed $settled] width worst
            set cases [order $cases $worst]
            dict set figures pulse $level $clock_slew $width
            lappend widths $width
        }
    }

    foreach pin [dict get $description inputs] {
        if {$pin eq "CLK"} {
            continue
        }
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                set cases [cells::constraint_cases $description $pin $edge $kind]
                if {[llength $cases] == 0} {
                    fail "no state lets $pin decide the stored bit for $kind $edge"
                }
                dict set figures constraints $pin $kind $edge \
                    [constraint_grid [variants $cases] $pin $edge $kind $settled]
            }
        }
    }

    set channel [open [file join $folder searches.txt] w]
    puts $channel [join $char::searches \n]
    close $channel

    lassign [close_job] transients simulator
    set own [ngspice::cpu_seconds self]

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    liberty::write_cell [file join $folder cell.lib] $figures $area
    set line [format "%s %s %d transients %.1f s, CPU %.1f s tclsh %.1f s ngspice" \
        $cell $corner_name $transients $seconds $own $simulator]
    set channel [open [file join $folder job.txt] w]
    puts $channel $line
    close $channel
    puts "char: $line"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh char/characterise.tcl CELL CORNER NETLIST LEF FOLDER"
        exit 2
    }
    if {[catch {char::main {*}$argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
