# ============================================================================
# pin_energy.test  Data pin energy bench and its judgement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set driver  [file join $root bench pin_energy.tcl]
set cases   [file join $root tests cases pin_energy]
set scratch [file join $root build tests pin_energy]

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

# Figures of one pin with every edge at the given energy
proc figures {energy {q_toggled 0.0} {q_still 0.0}} {
    return [dict create low_rise $energy low_fall $energy across_rise $energy across_fall $energy \
        q_toggled $q_toggled q_still $q_still]
}

set liberty {rise 20.0 fall 20.0}

# ----------------------------------------------------------------------------
# Judgement, at 1.8 V
# ----------------------------------------------------------------------------

test energy-equal {figures equal to the Liberty pass} -body {
    pin_energy::judge [figures 20.0] $liberty 1.8
} -result {}

test energy-above-inside {every edge just under 15 % above the Liberty passes} -body {
    pin_energy::judge [figures 22.99] $liberty 1.8
} -result {}

test energy-above-outside {every edge just over 15 % above the Liberty fails} -body {
    llength [pin_energy::judge [figures 23.01] $liberty 1.8]
} -result 4

test energy-below-inside {every edge just under 15 % below the Liberty passes} -body {
    pin_energy::judge [figures 17.01] $liberty 1.8
} -result {}

test energy-below-outside {every edge just over 15 % below the Liberty fails} -body {
    llength [pin_energy::judge [figures 16.99] $liberty 1.8]
} -result 4

test energy-one-edge {one edge off is reported with its case and edge} -body {
    set pin [figures 20.0]
    dict set pin across_rise 30.0
    pin_energy::judge $pin $liberty 1.8
} -result {{across rise: 30.00 fJ is +50.0 % off the Liberty's 20.00 fJ, over 15 %}}

test energy-doubled {a Liberty figure twice the measured one fails} -body {
    llength [pin_energy::judge [figures 20.0] {rise 40.0 fall 40.0} 1.8]
} -result 4

test energy-swapped-edges {rise and fall taken the other way round fail where they differ} -body {
    set pin [dict create low_rise 17.18 low_fall 21.93 across_rise 18.80 across_fall 21.92 \
        q_toggled 0.0 q_still 0.0]
    llength [pin_energy::judge $pin {rise 21.93 fall 17.18} 1.8]
} -result 3

test energy-zero-liberty {a Liberty figure of zero fails} -body {
    pin_energy::judge [figures 20.0] {rise 0.0 fall 20.0} 1.8
} -result {{the Liberty gives 0.00 fJ for the rise, where it must be positive} {the Liberty gives 0.00 fJ for the rise, where it must be positive}}

test energy-q-toggled {Q of the toggled instance off 0 fails} -body {
    pin_energy::judge [figures 20.0 0.181] $liberty 1.8
} -result {{Q of the toggled instance was at 0.181 V where it must hold 0}}

test energy-q-still {Q of the still instance off 0 fails} -body {
    pin_energy::judge [figures 20.0 0.0 0.181] $liberty 1.8
} -result {{Q of the still instance was at 0.181 V where it must hold 0}}

test energy-q-inside {Q just under 10 % of VDD passes} -body {
    pin_energy::judge [figures 20.0 0.179 0.179] $liberty 1.8
} -result {}

# ----------------------------------------------------------------------------
# Measurements read back
# ----------------------------------------------------------------------------

set slots [list [dict create pin SCD start 30.0]]
set complete {scd_low_rise 1.7e-14 scd_low_fall 2.2e-14 scd_across_rise 1.9e-14 scd_across_fall 2.2e-14
              scd_q_toggled 0.001 scd_q_still 0.002}

test figures-units {energies are turned into fJ and levels kept in V} -body {
    set pin [dict get [pin_energy::figures $complete $slots] SCD]
    list [format %.2f [dict get $pin low_rise]] [format %.2f [dict get $pin across_fall]] [dict get $pin q_still]
} -result {17.00 22.00 0.002}

test figures-missing-energy {a missing energy fails} -body {
    pin_energy::figures [dict remove $complete scd_across_rise] $slots
} -returnCodes error -result {ngspice did not measure scd_across_rise}

test figures-missing-level {a missing level of Q fails} -body {
    pin_energy::figures [dict remove $complete scd_q_toggled] $slots
} -returnCodes error -result {ngspice did not measure scd_q_toggled}

test figures-failed-measure {a measurement that ngspice reports as failed is missing} -body {
    set lines {{scd_low_rise        =  1.700000e-14} {meas tran scd_low_fall integ difference from=1 to=2 failed!}}
    pin_energy::figures [ngspice::parse $lines {scd_low_rise scd_low_fall}] $slots
} -returnCodes error -result {ngspice did not measure scd_low_fall}

# ----------------------------------------------------------------------------
# Schedule of acf_sedff_gated_1
# ----------------------------------------------------------------------------

set description [cells::describe acf_sedff_gated_1]
set schedule [pin_energy::schedule $description]

# Level of a wave at a time, from its events
proc level_at {wave time} {
    lassign $wave level events
    foreach event $events {
        lassign $event at target
        if {$at < $time} {
            set level $target
        }
    }
    return $level
}

test schedule-slots {each data pin owns one slot, in the order of its states} -body {
    set found {}
    foreach slot [dict get $schedule slots] {
        lappend found [dict get $slot pin] [dict get $slot start]
    }
    list $found [dict get $schedule stop]
} -result {{D 30.0 DE 90.0 SCD 150.0 SCE 210.0} 270.0}

test schedule-clock-phases {the low case lies in a low phase and the across case spans a fall} -body {
    set found {}
    set clock [dict get $schedule waves CLK]
    foreach slot [dict get $schedule slots] {
        set start [dict get $slot start]
        dict for {case times} $pin_energy::cases {
            lappend found $case [level_at $clock [expr {$start + [dict get $times rise]}]] \
                                [level_at $clock [expr {$start + [dict get $times fall]}]]
        }
    }
    lsort -unique $found
} -result {0 1 across low}

test schedule-case-levels {the rise of each case sees CLK at its own level} -body {
    set clock [dict get $schedule waves CLK]
    set start [dict get [lindex [dict get $schedule slots] 2] start]
    list [level_at $clock [expr {$start + 4.0}]] [level_at $clock [expr {$start + 9.0}]] \
         [level_at $clock [expr {$start + 18.0}]] [level_at $clock [expr {$start + 36.0}]]
} -result {0 0 1 0}

test schedule-states {each pin toggles in its own state, from 0} -body {
    set found {}
    foreach slot [dict get $schedule slots] {
        set pin [dict get $slot pin]
        set time [expr {[dict get $slot start] + 3.0}]
        set levels {}
        foreach name {D DE SCD SCE} {
            lappend levels $name [level_at [dict get $schedule waves toggled_$name] $time]
        }
        lappend found $pin $levels
    }
    set found
} -result {D {D 0 DE 1 SCD 0 SCE 0} DE {D 1 DE 0 SCD 0 SCE 0} SCD {D 0 DE 0 SCD 0 SCE 1} SCE {D 0 DE 0 SCD 1 SCE 0}}

test schedule-still {the still instance never sees the pin under test move in its slot} -body {
    set moves {}
    foreach slot [dict get $schedule slots] {
        set pin [dict get $slot pin]
        set start [dict get $slot start]
        foreach event [lindex [dict get $schedule waves $pin] 1] {
            if {[lindex $event 0] > $start + 2.0 && [lindex $event 0] < $start + 60.0} {
                lappend moves $pin $event
            }
        }
    }
    set moves
} -result {}

test schedule-toggled {the toggled instance sees two rises and two falls in its slot} -body {
    set slot [lindex [dict get $schedule slots] 2]
    set start [dict get $slot start]
    set found {}
    foreach event [lindex [dict get $schedule waves toggled_SCD] 1] {
        if {[lindex $event 0] > $start + 2.0 && [lindex $event 0] < $start + 60.0} {
            lappend found [expr {[lindex $event 0] - $start}] [lindex $event 1]
        }
    }
    set found
} -result {4.0 1 9.0 0 18.0 1 36.0 0}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

test liberty-read {the first rise and fall values are read in fJ} -body {
    set energies [pin_energy::liberty_energy [file join $cases good.lib] acf_sedff_gated_1 SCD SCE]
    list [format %.2f [dict get $energies rise]] [format %.2f [dict get $energies fall]]
} -result {17.18 21.93}

test liberty-missing {a missing Liberty fails} -body {
    pin_energy::liberty_energy [file join $cases nosuch.lib] acf_sedff_gated_1 SCD SCE
} -returnCodes error -result "the Liberty [file join $cases nosuch.lib] does not exist"

test liberty-two-groups {a pin with two internal_power groups fails} -body {
    pin_energy::liberty_energy [file join $cases two_groups.lib] acf_sedff_gated_1 SCD SCE
} -returnCodes error -match glob -result {*has 2 internal_power groups when "SCE" where one was expected}

test liberty-no-power {a pin without internal power fails} -body {
    pin_energy::liberty_energy [file join $cases no_power.lib] acf_sedff_gated_1 SCD SCE
} -returnCodes error -match glob -result {*has 0 internal_power groups when "SCE" where one was expected}

test liberty-when {of two groups, the one with the pin's when is read, in either order} -body {
    set channel [open [file join $cases two_groups.lib] r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {first second} {SCE !SCE !SCE SCE} {
        set copy [file join $scratch when_$first.lib]
        set channel [open $copy w]
        puts -nonewline $channel [regsub {when : "SCE";(.*)when : "SCE";} $text "when : \"$first\";\\1when : \"$second\";"]
        close $channel
        set energies [pin_energy::liberty_energy $copy acf_sedff_gated_1 SCD SCE]
        lappend found [format %.2f [dict get $energies rise]]
    }
    set found
} -result {17.18 5.00}

test liberty-other-when {a pin whose groups all have another when fails} -body {
    pin_energy::liberty_energy [file join $cases good.lib] acf_sedff_gated_1 SCD !SCE
} -returnCodes error -match glob -result {*has 0 internal_power groups when "!SCE" where one was expected}

test liberty-other-slew {tables that start at another slew fail} -body {
    pin_energy::liberty_energy [file join $cases other_slew.lib] acf_sedff_gated_1 SCD SCE
} -returnCodes error -match glob -result {*starts at 0.023 ns where 0.01 ns was expected}

test liberty-garbled {a value that is no number fails} -body {
    pin_energy::liberty_energy [file join $cases garbled.lib] acf_sedff_gated_1 SCD SCE
} -returnCodes error -match glob -result {*0.0171x0*}

test liberty-other-pin {a pin that the Liberty lacks fails} -body {
    pin_energy::liberty_energy [file join $cases good.lib] acf_sedff_gated_1 D SCE
} -returnCodes error -match glob -result *

test liberty-other-cell {a cell that the Liberty lacks fails} -body {
    pin_energy::liberty_energy [file join $cases good.lib] acf_sedff_recirc_1 SCD SCE
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# Netlist and command line
# ----------------------------------------------------------------------------

test netlist-good {the inverter netlist is accepted} -body {
    ngspice::check_ports [file join $cases inverter.spice] acf_sedff_gated_1 [dict get $description ports]
} -result {}

test netlist-missing {a missing netlist fails} -body {
    ngspice::check_ports [file join $cases nosuch.spice] acf_sedff_gated_1 [dict get $description ports]
} -returnCodes error -match glob -result {*does not exist}

test netlist-ports {a netlist with the ports in another order fails} -body {
    ngspice::check_ports [file join $cases other_ports.spice] acf_sedff_gated_1 [dict get $description ports]
} -returnCodes error -match glob -result {*where CLK D DE SCD SCE VGND VNB VPB VPWR Q was expected}

test netlist-other-cell {a netlist of another cell fails} -body {
    ngspice::check_ports [file join $cases other_cell.spice] acf_sedff_gated_1 [dict get $description ports]
} -returnCodes error -match glob -result {*defines no subckt acf_sedff_gated_1}

test command-usage {a call without five arguments fails} -body {
    lassign [run_tcl [list $driver a b c]] status output
    list $status [string match "usage: *" $output]
} -result {2 1}

test command-bad-corner {a corner of no known form fails} -body {
    run_tcl [list $driver [file join $cases inverter.spice] acf_sedff_gated_1 tt_25C_1v8 \
        [file join $cases good.lib] [file join $scratch corner]]
} -result {1 {pin_energy: 'tt_25C_1v8' is not a corner name such as tt_025C_1v80}}

test command-missing-liberty {a missing Liberty fails before ngspice starts} -body {
    run_tcl [list $driver [file join $cases inverter.spice] acf_sedff_gated_1 tt_025C_1v80 \
        [file join $cases nosuch.lib] [file join $scratch missing]]
} -result [list 1 "pin_energy: the Liberty [file join $cases nosuch.lib] does not exist"]

# ----------------------------------------------------------------------------
# Hand calculation at transistor level
# ----------------------------------------------------------------------------

# SCD drives 100 fF through an inverter. Each fall of SCD charges it from
# VPWR, C VDD^2 = 324 fJ at 1.8 V, with a few percent more for the
# inverter's own drains; each rise discharges it to VGND and draws almost
# nothing from VPWR.
test hand-inverter {the fall of SCD draws C VDD^2 and its rise next to nothing, in both cases} -body {
    set figures [pin_energy::measure [file join $cases inverter.spice] $description \
        [cells::corner tt_025C_1v80] [file join $scratch inverter]]
    set scd [dict get $figures SCD]
    set found {}
    foreach case {low across} {
        set fall [dict get $scd ${case}_fall]
        set rise [dict get $scd ${case}_rise]
        lappend found $case [expr {$fall > 324.0 && $fall < 340.0}] [expr {abs($rise) < 5.0}]
    }
    foreach pin {D DE SCE} {
        lappend found $pin [expr {abs([dict get $figures $pin low_fall]) < 1.0}]
    }
    set found
} -result {low 1 1 across 1 1 D 1 DE 1 SCE 1}

# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------

set planter [file join $root tests faults scd_energy_doubled.tcl]

test plant-doubles {the fault doubles both power tables of SCD} -body {
    set copy [file join $scratch planted.lib]
    file copy -force [file join $cases good.lib] $copy
    lassign [run_tcl [list $planter $copy]] status output
    set energies [pin_energy::liberty_energy $copy acf_sedff_gated_1 SCD SCE]
    list $status [format %.2f [dict get $energies rise]] [format %.2f [dict get $energies fall]]
} -result {0 34.36 43.86}

test plant-no-tables {the fault fails on a Liberty without the tables} -body {
    set copy [file join $scratch no_power.lib]
    file copy -force [file join $cases no_power.lib] $copy
    lindex [run_tcl [list $planter $copy]] 0
} -result 1

test plant-missing {the fault fails without the Liberty} -body {
    lindex [run_tcl [list $planter [file join $scratch nosuch.lib]]] 0
} -result 1

cleanupTests
