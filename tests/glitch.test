# ============================================================================
# glitch.test  Clock-gate glitch driver and its planted faults
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set driver    [file join $root bench glitch.tcl]
set planter   [file join $root tests faults gate_latch_inverted.tcl]
set bypasser  [file join $root tests faults gate_latch_bypassed.tcl]
set keeper    [file join $root tests faults high_keeper_always_on.tcl]
set schematic [file join $root cells sedff_gated acf_sedff_gated_1.cdl]
set scratch   [file join $root build tests glitch]
set cases     [file join $root tests cases glitch]
set liberty   [file join $cases good.lib]
set slow      [file join $cases slow.lib]

file delete -force $scratch
file mkdir $scratch

source $driver

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The schematic in the form ngspice simulates, with the kit's device names
proc schematic_netlist {path} {
    global schematic
    set lines {}
    foreach line [split [read_text $schematic] \n] {
        if {[regexp {^M\S+\s} $line]} {
            set line [regsub {\m(nfet_01v8|pfet_01v8_hvt)\M} "X$line" {sky130_fd_pr__\1}]
        }
        lappend lines $line
    }
    write_text $path [join $lines \n]
}

# Returns the exit status and everything printed.
proc run_tcl {arguments} {
    set pipe [open |[list [info nameofexecutable] {*}$arguments 2>@1] r]
    return [finish $pipe]
}

proc finish {pipe} {
    set output [string trimright [read $pipe]]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $output]
}

# latched defaults to the enable of the cycle
proc cycle {index enabled {latched ""}} {
    if {$latched eq ""} {
        set latched $enabled
    }
    return [dict create index $index edge [expr {2.0 + 10.0 * $index}] enabled $enabled latched $latched]
}

# An event whose enable changes in cycle 0, with its CLK falling at 7 ns
proc event {settle before after} {
    return [dict create number 0 name de_rise offset 0.3 change 2.3 fall 7.0 \
        cycles [list [cycle 0 $before $after] [cycle 1 $after]] settle $settle]
}

proc rail {cycle results {vdd 1.8}} {
    lassign [glitch::judge_rail $cycle $results $vdd] distance problems
    list [expr {$distance eq "" ? "" : [format %.3f $distance]}] $problems
}

proc problems {cycle results} {
    lindex [glitch::judge_cycle $cycle $results 1.8] 1
}

# ----------------------------------------------------------------------------
# Levels of gclk, at 1.8 V
# ----------------------------------------------------------------------------

test glitch-high-inside {a high phase just above 90 % passes} -body {
    problems [cycle 3 1] {c3_high 1.621 c3_low 0.001}
} -result {}

test glitch-high-outside {a high phase just below 90 % is a cut pulse} -body {
    problems [cycle 3 1] {c3_high 1.619 c3_low 0.001}
} -result {{cycle 3 cut the pulse: gclk fell to 1.619 V while CLK was high}}

test glitch-low-inside {a low phase just below 10 % passes} -body {
    problems [cycle 3 1] {c3_high 1.799 c3_low 0.179}
} -result {}

test glitch-low-outside {a low phase just above 10 % is an added pulse} -body {
    problems [cycle 3 1] {c3_high 1.799 c3_low 0.181}
} -result {{cycle 3 added a pulse: gclk rose to 0.181 V while CLK was low}}

test glitch-off-inside {a disabled cycle just below 10 % passes} -body {
    problems [cycle 4 0] {c4_peak 0.179}
} -result {}

test glitch-off-outside {a disabled cycle just above 10 % is an added pulse} -body {
    problems [cycle 4 0] {c4_peak 0.181}
} -result {{cycle 4 added a pulse: gclk rose to 0.181 V with the enable low}}

test glitch-cut {a pulse that collapses fails} -body {
    problems [cycle 5 1] {c5_high 0.002 c5_low 0.001}
} -result {{cycle 5 cut the pulse: gclk fell to 0.002 V while CLK was high}}

test glitch-added {a full pulse in a disabled cycle fails} -body {
    problems [cycle 6 0] {c6_peak 1.797}
} -result {{cycle 6 added a pulse: gclk rose to 1.797 V with the enable low}}

test glitch-cut-and-added {a cut and an added pulse in one cycle are both reported} -body {
    llength [problems [cycle 5 1] {c5_high 0.9 c5_low 0.9}]
} -result 2

test glitch-other-supply {the thresholds follow the supply} -body {
    list [lindex [glitch::judge_cycle [cycle 1 1] {c1_high 1.441 c1_low 0.159} 1.6] 1] \
         [llength [lindex [glitch::judge_cycle [cycle 1 1] {c1_high 1.439 c1_low 0.161} 1.6] 1]]
} -result {{} 2}

# ----------------------------------------------------------------------------
# Missing measurements
# ----------------------------------------------------------------------------

test glitch-missing-high {an enabled cycle without its high level fails} -body {
    problems [cycle 2 1] {c2_low 0.001}
} -result {{cycle 2: the high phase of gclk was not measured}}

test glitch-missing-low {an enabled cycle without its low level fails} -body {
    problems [cycle 2 1] {c2_high 1.799}
} -result {{cycle 2: the low phase of gclk was not measured}}

test glitch-missing-peak {a disabled cycle without its peak fails} -body {
    problems [cycle 2 0] {c3_peak 0.001}
} -result {{cycle 2: gclk was not measured}}

test glitch-missing-settling {an event without the crossing of en fails} -body {
    dict get [glitch::judge_event [event rise 0 1] \
        {c0_peak 0.001 c0_en 1.799 c1_high 1.799 c1_low 0.001 c1_en 1.799} 1.8 0.4] line
} -result {FAIL  de_rise           at 0.3 ns  en never rose through 50 % after the change}

# ----------------------------------------------------------------------------
# Level of en before the next rising edge, at 1.8 V
# ----------------------------------------------------------------------------

test glitch-rail-high-inside {en just above 90 % with the enable high passes} -body {
    rail [cycle 3 0 1] {c3_en 1.621}
} -result {0.179 {}}

test glitch-rail-high-outside {en just below 90 % with the enable high is off its rail} -body {
    rail [cycle 3 0 1] {c3_en 1.619}
} -result {0.181 {{cycle 3 left en off its rail: en was 1.619 V before the next rising edge of CLK with the enable high}}}

test glitch-rail-low-inside {en just below 10 % with the enable low passes} -body {
    rail [cycle 3 1 0] {c3_en 0.179}
} -result {0.179 {}}

test glitch-rail-low-outside {en just above 10 % with the enable low is off its rail} -body {
    rail [cycle 3 1 0] {c3_en 0.181}
} -result {0.181 {{cycle 3 left en off its rail: en was 0.181 V before the next rising edge of CLK with the enable low}}}

test glitch-rail-missing {a cycle without the level of en fails} -body {
    rail [cycle 2 1] {c2_high 1.799 c2_low 0.001 c3_en 1.799}
} -result {{} {{cycle 2: en was not measured before the next rising edge of CLK}}}

test glitch-rail-latched {the rail follows the enable latched in the low phase, not the one of the high phase} -body {
    list [rail [cycle 4 1 0] {c4_en 1.799}] [rail [cycle 4 0 1] {c4_en 0.001}]
} -result {{1.799 {{cycle 4 left en off its rail: en was 1.799 V before the next rising edge of CLK with the enable low}}} {1.799 {{cycle 4 left en off its rail: en was 0.001 V before the next rising edge of CLK with the enable high}}}}

test glitch-rail-other-supply {the rail band follows the supply} -body {
    list [rail [cycle 1 1 0] {c1_en 0.159} 1.6] [rail [cycle 1 1 0] {c1_en 0.161} 1.6]
} -result {{0.159 {}} {0.161 {{cycle 1 left en off its rail: en was 0.161 V before the next rising edge of CLK with the enable low}}}}

test glitch-rail-event {an event with en off its rail fails and reports the farthest} -body {
    set judged [glitch::judge_event [event fall 1 0] \
        {c0_high 1.799 c0_low 0.001 c0_en 0.287 c1_peak 0.001 c1_en 0.250 e0_en 7.18e-9} 1.8 0.4]
    list [dict get $judged verdict] [format %.3f [dict get $judged distance]] [dict get $judged line]
} -result {FAIL 0.287 {FAIL  de_rise           at 0.3 ns  cycle 0 left en off its rail: en was 0.287 V before the next rising edge of CLK with the enable low, cycle 1 left en off its rail: en was 0.250 V before the next rising edge of CLK with the enable low, en settled in 0.180 ns}}

# ----------------------------------------------------------------------------
# Settling of en, with a 0.4 ns limit
# ----------------------------------------------------------------------------

test glitch-settling-under {a delay just under the limit passes} -body {
    lassign [glitch::judge_settling [event fall 1 0] {e0_en 7.399e-9} 0.4] delay problems
    list [format %.3f $delay] $problems
} -result {0.399 {}}

test glitch-settling-over {a delay just over the limit fails} -body {
    lassign [glitch::judge_settling [event fall 1 0] {e0_en 7.401e-9} 0.4] delay problems
    list [format %.3f $delay] $problems
} -result {0.401 {{en took 0.401 ns to settle, over the 0.400 ns limit}}}

test glitch-settling-early {en moving before CLK falls fails} -body {
    lindex [glitch::judge_settling [event rise 0 1] {e0_en 6.8e-9} 0.4] 1
} -result {{en rose 0.200 ns before CLK fell, so the latch was open}}

test glitch-event-pass {a clean event prints what was seen} -body {
    dict get [glitch::judge_event [event rise 0 1] \
        {c0_peak 0.001 c0_en 1.799 c1_high 1.799 c1_low 0.002 c1_en 1.799 e0_en 7.18e-9} 1.8 0.4] line
} -result {PASS  de_rise           at 0.3 ns  cycle 0 off, gclk 0.001 V peak, cycle 1 on, gclk 1.799 V high 0.002 V low, en settled in 0.180 ns}

test glitch-event-fail-delay {a failed event still prints the delay of en} -body {
    dict get [glitch::judge_event [event rise 0 1] \
        {c0_peak 0.001 c0_en 1.799 c1_high 1.2 c1_low 0.002 c1_en 1.799 e0_en 7.18e-9} 1.8 0.4] line
} -result {FAIL  de_rise           at 0.3 ns  cycle 1 cut the pulse: gclk fell to 1.200 V while CLK was high, en settled in 0.180 ns}

test glitch-event-steady {an event that keeps the enable needs no crossing of en} -body {
    dict get [glitch::judge_event [event "" 1 1] \
        {c0_high 1.799 c0_low 0.001 c0_en 1.799 c1_high 1.799 c1_low 0.001 c1_en 1.799} 1.8 0.4] verdict
} -result PASS

test glitch-longest-rising {the longest delay is found when it comes last} -body {
    glitch::longest {0.2 0.3}
} -result 0.3

test glitch-longest-falling {the longest delay is found when it comes first} -body {
    glitch::longest {0.3 "" 0.2}
} -result 0.3

test glitch-longest-none {no delay gives none} -body {
    glitch::longest {"" ""}
} -result {}

# ----------------------------------------------------------------------------
# Output of ngspice
# ----------------------------------------------------------------------------

test glitch-read {a measurement line is read} -body {
    glitch::read_results {
        "meas tran c0_peak max v(x1.gclk) from=1.925e-09 to=1.1925e-08"
        "c0_peak             =  1.002210e-03 at=  7.085227e-09"
    } {c0_peak c1_high}
} -result {c0_peak 1.002210e-03}

test glitch-read-failed {a measurement that ngspice reports as failed is missing} -body {
    glitch::read_results {
        "c0_peak             =  1.002210e-03 at=  7.085227e-09"
        " meas tran e0_en when v(x1.en)=0.9 td=2.3e-09 rise=1 failed!"
    } {c0_peak e0_en}
} -result {c0_peak 1.002210e-03}

test glitch-read-empty {an empty answer fails} -body {
    glitch::read_results {} {c0_peak}
} -returnCodes error -result {ngspice printed nothing}

test glitch-read-blank {an answer of blank lines fails} -body {
    glitch::read_results {"" "  "} {c0_peak}
} -returnCodes error -result {ngspice printed nothing}

test glitch-read-garbled {an unreadable value fails} -body {
    glitch::read_results {"c0_peak             =  1.00x2e-03"} {c0_peak}
} -returnCodes error -result {ngspice printed an unreadable value for c0_peak: c0_peak             =  1.00x2e-03}

test glitch-read-complaint {an error from ngspice fails} -body {
    glitch::read_results {"Error: no such vector x1.gclk"} {c0_peak}
} -returnCodes error -result {ngspice: Error: no such vector x1.gclk}

# ----------------------------------------------------------------------------
# Schedule and measurements
# ----------------------------------------------------------------------------

set schedule [glitch::schedule]
set events   [dict get $schedule events]

test glitch-schedule-events {six kinds at six offsets, each with two cycles} -body {
    set cycles {}
    foreach event $events {
        lappend cycles {*}[lmap cycle [dict get $event cycles] {dict get $cycle index}]
    }
    list [llength $events] [expr {$cycles eq [lsearch -all [lrepeat 72 x] x]}] [dict get $schedule stop]
} -result {36 1 722.0}

test glitch-schedule-enables {the enable before and after each kind} -body {
    lmap event [lrange $events 0 5] {
        list [dict get $event name] [lmap cycle [dict get $event cycles] {dict get $cycle enabled}] [dict get $event settle]
    }
} -result {{de_rise {0 1} rise} {de_fall {1 0} fall} {sce_rise {0 1} rise} {de_rise_sce_fall {1 1} {}} {de_fall_sce_rise {1 1} {}} {sce_fall {1 0} fall}}

test glitch-schedule-latched {both cycles of an event latch the new enable} -body {
    lmap event [lrange $events 0 5] {
        lmap cycle [dict get $event cycles] {dict get $cycle latched}
    }
} -result {{1 1} {0 0} {1 1} {1 1} {1 1} {0 0}}

# Every ramp of DE and SCE must lie inside a high phase of CLK.
test glitch-schedule-high-phase {every change of DE and SCE falls while CLK is high} -body {
    set outside {}
    foreach event $events {
        set edge [dict get [lindex [dict get $event cycles] 0] edge]
        set begin [expr {[dict get $event change] - 0.075}]
        set end   [expr {[dict get $event change] + 0.075}]
        if {$begin <= $edge + 0.075 || $end >= [dict get $event fall] - 0.075} {
            lappend outside [dict get $event name] [dict get $event offset]
        }
    }
    set outside
} -result {}

test glitch-measures {each cycle is measured and each change of the enable is timed} -body {
    set names [dict keys [glitch::measures $events 1.8]]
    list [llength [lsearch -all $names c*_high]] [llength [lsearch -all $names c*_low]] \
         [llength [lsearch -all $names c*_peak]] [llength [lsearch -all $names e*_en]] \
         [llength [lsearch -all $names c*_en]]
} -result {48 48 24 24 72}

test glitch-measure-text {the windows of an enabled cycle} -body {
    set measures [glitch::measures [lrange $events 0 0] 1.8]
    list [dict get $measures c1_high] [dict get $measures c1_low] [dict get $measures e0_en]
} -result {{min v(x1.gclk) from=1.25e-08 to=1.7e-08} {max v(x1.gclk) from=1.75e-08 to=2.1925e-08} {when v(x1.en)=0.9 td=2.3e-09 rise=1}}

test glitch-measure-rail {en is read at the start of each next rising ramp of CLK} -body {
    set measures [glitch::measures [lrange $events 0 0] 1.8]
    list [dict get $measures c0_en] [dict get $measures c1_en]
} -result {{find v(x1.en) at=1.1925e-08} {find v(x1.en) at=2.1925e-08}}

# ----------------------------------------------------------------------------
# Netlist check
# ----------------------------------------------------------------------------

set ports {CLK D DE SCD SCE VGND VNB VPB VPWR Q}
set good  [schematic_netlist [file join $scratch good acf_sedff_gated_1.spice]]

test glitch-netlist-good {the schematic netlist is accepted} -body {
    glitch::check_netlist $good $ports
} -result {}

test glitch-netlist-missing {a missing netlist fails} -body {
    glitch::check_netlist [file join $scratch nosuch.spice] $ports
} -returnCodes error -result "the netlist [file join $scratch nosuch.spice] does not exist"

test glitch-netlist-other-cell {a netlist of another cell fails} -body {
    set path [write_text [file join $scratch other.spice] \
        [string map {acf_sedff_gated_1 acf_sedff_recirc_1} [read_text $good]]]
    glitch::check_netlist $path $ports
} -returnCodes error -match glob -result {*defines no subckt acf_sedff_gated_1}

test glitch-netlist-ports {a netlist with the ports in another order fails} -body {
    set path [write_text [file join $scratch ports.spice] \
        [string map {"CLK D DE SCD SCE" "CLK DE D SCD SCE"} [read_text $good]]]
    glitch::check_netlist $path $ports
} -returnCodes error -match glob -result {*has the ports CLK DE D SCD SCE VGND VNB VPB VPWR Q where*}

test glitch-netlist-nets {a netlist without the net gclk fails} -body {
    set path [write_text [file join $scratch nets.spice] [regsub -all {\mgclk\M} [read_text $good] gck]]
    glitch::check_netlist $path $ports
} -returnCodes error -match glob -result {*has no device on the net gclk}

# ----------------------------------------------------------------------------
# Settling limit from the Liberty
# ----------------------------------------------------------------------------

test glitch-width-middle {the least CLK low width is taken from the middle of the table} -body {
    glitch::low_width $liberty
} -result 0.480000

test glitch-width-first {the least CLK low width is taken when it comes first} -body {
    glitch::low_width [file join $cases first.lib]
} -result 0.470000

test glitch-width-last {the least CLK low width is taken when it comes last} -body {
    glitch::low_width [file join $cases last.lib]
} -result 0.460000

test glitch-width-missing {a missing Liberty fails} -body {
    glitch::low_width [file join $cases nosuch.lib]
} -returnCodes error -result "the Liberty [file join $cases nosuch.lib] does not exist"

test glitch-width-no-group {a CLK pin without a pulse width fails} -body {
    glitch::low_width [file join $cases nopulse.lib]
} -returnCodes error -match glob -result {*has 0 min_pulse_width groups}

test glitch-width-garbled {a low width that is no number fails} -body {
    glitch::low_width [file join $cases garbled.lib]
} -returnCodes error -match glob -result {*which is not a number}

test glitch-width-other-cell {a Liberty without the gated cell fails} -body {
    glitch::low_width [file join $cases othercell.lib]
} -returnCodes error -match glob -result {*has no cell "acf_sedff_gated_1"}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test glitch-usage {a call without four arguments fails} -body {
    lassign [run_tcl [list $driver $good]] status output
    list $status [string match "usage: *" $output]
} -result {2 1}

test glitch-bad-corner {an unknown corner fails} -body {
    run_tcl [list $driver $good tt_25C_1v8 $liberty [file join $scratch corner]]
} -result {1 {glitch: 'tt_25C_1v8' is not a corner name such as tt_025C_1v80}}

test glitch-missing-file {a missing netlist fails before ngspice starts} -body {
    run_tcl [list $driver [file join $scratch nosuch.spice] tt_025C_1v80 $liberty [file join $scratch missing]]
} -result [list 1 "glitch: the netlist [file join $scratch nosuch.spice] does not exist"]

# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------

set planted [file join $scratch planted acf_sedff_gated_1.spice]
file mkdir [file dirname $planted]
file copy -force $good $planted
lassign [run_tcl [list $planter $planted]] plant_status plant_output

test glitch-plant {the fault rewires the latch and adds the inverter} -body {
    set changed {}
    foreach line [split [read_text $planted] \n] {
        if {[regexp {^X(MPLU0|MNLD0|CLKBN|CLKBP)\s} $line]} {
            lappend changed [lrange [regexp -all -inline {\S+} $line] 0 5]
        }
    }
    list $plant_status $changed
} -result {0 {{XMPLU0 plu clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt} {XCLKBN clkb CLK VGND VNB sky130_fd_pr__nfet_01v8} {XCLKBP clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt} {XMNLD0 nld CLK VGND VNB sky130_fd_pr__nfet_01v8}}}

test glitch-plant-schematic-form {the fault keeps the M devices of a schematic} -body {
    set path [file join $scratch cdl acf_sedff_gated_1.cdl]
    file mkdir [file dirname $path]
    file copy -force $schematic $path
    lassign [run_tcl [list $planter $path]] status output
    list $status [regexp -all -line {^MCLKB[NP] clkb CLK V\S+ V\S+ (nfet_01v8|pfet_01v8_hvt) W=0.42 L=0.15$} [read_text $path]]
} -result {0 2}

test glitch-plant-no-devices {the fault fails on a netlist without the latch devices} -body {
    set text [regsub -line {^XMPLU0 .*\n} [read_text $good] ""]
    set path [write_text [file join $scratch nodevice.spice] $text]
    lassign [run_tcl [list $planter $path]] status output
    list $status $output [expr {[read_text $path] eq $text}]
} -result [list 1 "gate_latch_inverted: [file join $scratch nodevice.spice] holds 0 p-devices with gate CLK between VPWR and plu, where exactly one was expected" 1]

test glitch-plant-two-devices {the fault fails where the pull-down appears twice} -body {
    set text [regsub -line {^(XMNLD0 .*)$} [read_text $good] "\\1\nXMNLD2 nld gclkb VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15"]
    set path [write_text [file join $scratch twodevices.spice] $text]
    lassign [run_tcl [list $planter $path]] status output
    list $status [string match "*holds 2 n-devices with gate gclkb between nld and VGND*" $output]
} -result {1 1}

test glitch-plant-missing {the fault fails without the netlist} -body {
    run_tcl [list $planter [file join $scratch nosuch.spice]]
} -result [list 1 "gate_latch_inverted: the netlist [file join $scratch nosuch.spice] does not exist"]

# ----------------------------------------------------------------------------
# Bypassed latch
# ----------------------------------------------------------------------------

set bypassed [file join $scratch bypassed acf_sedff_gated_1.spice]
file mkdir [file dirname $bypassed]
file copy -force $good $bypassed
lassign [run_tcl [list $bypasser $bypassed]] bypass_status bypass_output

test glitch-bypass-plant {the NAND takes the unlatched enable from an added inverter} -body {
    set changed {}
    foreach line [split [read_text $bypassed] \n] {
        if {[regexp {^X(MPNA1|MNNA1|ENUN|ENUP)\s} $line]} {
            lappend changed [lrange [regexp -all -inline {\S+} $line] 0 5]
        }
    }
    list $bypass_status $changed
} -result {0 {{XMPNA1 gclkb enu VPWR VPB sky130_fd_pr__pfet_01v8_hvt} {XENUN enu hold VGND VNB sky130_fd_pr__nfet_01v8} {XENUP enu hold VPWR VPB sky130_fd_pr__pfet_01v8_hvt} {XMNNA1 gclkb enu nna VNB sky130_fd_pr__nfet_01v8}}}

test glitch-bypass-keeps-latch {the latch still drives en and enb} -body {
    set text [read_text $bypassed]
    list [regexp -all -line {^XM(PLU1|NLD1|PLK|NLK)\s+en\s} $text] [regexp -all -line {^XM(NEB|PEB)\s+enb\s+en\s} $text]
} -result {4 2}

test glitch-bypass-schematic-form {the fault keeps the M devices of a schematic} -body {
    set path [file join $scratch cdl_bypassed acf_sedff_gated_1.cdl]
    file mkdir [file dirname $path]
    file copy -force $schematic $path
    lassign [run_tcl [list $bypasser $path]] status output
    set text [read_text $path]
    list $status [regexp -all -line {^MENU[NP] enu hold V\S+ V\S+ (nfet_01v8|pfet_01v8_hvt) W=0.42 L=0.15$} $text] \
        [regexp -all -line {^M[PN]NA1\s+gclkb\s+enu\s} $text]
} -result {0 2 2}

test glitch-bypass-no-devices {the fault fails on a netlist without the NAND device} -body {
    set text [regsub -line {^XMNNA1 .*\n} [read_text $good] ""]
    set path [write_text [file join $scratch bypass_nodevice.spice] $text]
    lassign [run_tcl [list $bypasser $path]] status output
    list $status $output [expr {[read_text $path] eq $text}]
} -result [list 1 "gate_latch_bypassed: [file join $scratch bypass_nodevice.spice] holds 0 n-devices with gate en between gclkb and nna, where exactly one was expected" 1]

test glitch-bypass-two-devices {the fault fails where the NAND pull-up appears twice} -body {
    set text [regsub -line {^(XMPNA1 .*)$} [read_text $good] "\\1\nXMPNA2 gclkb en VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15"]
    set path [write_text [file join $scratch bypass_twodevices.spice] $text]
    lassign [run_tcl [list $bypasser $path]] status output
    list $status [string match "*holds 2 p-devices with gate en between VPWR and gclkb*" $output] [expr {[read_text $path] eq $text}]
} -result {1 1 1}

test glitch-bypass-net-taken {the fault fails where the net enu exists already} -body {
    set text [regsub -line {^(XMNEB .*)$} [read_text $good] "\\1\nXSPARE enu VGND VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15"]
    set path [write_text [file join $scratch bypass_taken.spice] $text]
    run_tcl [list $bypasser $path]
} -result [list 1 "gate_latch_bypassed: [file join $scratch bypass_taken.spice] already has a net enu"]

test glitch-bypass-missing {the fault fails without the netlist} -body {
    run_tcl [list $bypasser [file join $scratch nosuch.spice]]
} -result [list 1 "gate_latch_bypassed: the netlist [file join $scratch nosuch.spice] does not exist"]

# ----------------------------------------------------------------------------
# High keeper always on
# ----------------------------------------------------------------------------

set kept [file join $scratch kept acf_sedff_gated_1.spice]
file mkdir [file dirname $kept]
file copy -force $good $kept
lassign [run_tcl [list $keeper $kept]] keep_status keep_output

test glitch-keeper-plant {the fault ties the gate of the high keeper to VGND} -body {
    set changed {}
    foreach line [split [read_text $kept] \n] {
        if {[regexp {^XMPLK\s} $line]} {
            lappend changed [lrange [regexp -all -inline {\S+} $line] 0 5]
        }
    }
    list $keep_status $keep_output $changed [expr {[regsub -line {^XMPLK .*$} [read_text $kept] ""] eq [regsub -line {^XMPLK .*$} [read_text $good] ""]}]
} -result [list 0 "high_keeper_always_on: $kept: XMPLK now takes VGND on its gate" {{XMPLK en VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt}} 1]

test glitch-keeper-schematic-form {the fault keeps the M devices of a schematic} -body {
    set path [file join $scratch cdl_kept acf_sedff_gated_1.cdl]
    file mkdir [file dirname $path]
    file copy -force $schematic $path
    lassign [run_tcl [list $keeper $path]] status output
    list $status [regexp -all -line {^MPLK\s+en\s+VGND\s+VPWR\s+VPB\s+pfet_01v8_hvt\s} [read_text $path]]
} -result {0 1}

test glitch-keeper-no-devices {the fault fails on a netlist without the high keeper} -body {
    set text [regsub -line {^XMPLK .*\n} [read_text $good] ""]
    set path [write_text [file join $scratch keeper_nodevice.spice] $text]
    lassign [run_tcl [list $keeper $path]] status output
    list $status $output [expr {[read_text $path] eq $text}]
} -result [list 1 "high_keeper_always_on: [file join $scratch keeper_nodevice.spice] holds 0 p-devices with gate gclkb between VPWR and en, where exactly one was expected" 1]

test glitch-keeper-two-devices {the fault fails where the high keeper appears twice} -body {
    set text [regsub -line {^(XMPLK .*)$} [read_text $good] "\\1\nXMPLK2 VPWR gclkb en VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15"]
    set path [write_text [file join $scratch keeper_twodevices.spice] $text]
    lassign [run_tcl [list $keeper $path]] status output
    list $status [string match "*holds 2 p-devices with gate gclkb between VPWR and en*" $output] [expr {[read_text $path] eq $text}]
} -result {1 1 1}

test glitch-keeper-missing {the fault fails without the netlist} -body {
    run_tcl [list $keeper [file join $scratch nosuch.spice]]
} -result [list 1 "high_keeper_always_on: the netlist [file join $scratch nosuch.spice] does not exist"]

# ----------------------------------------------------------------------------
# Runs of the driver
# ----------------------------------------------------------------------------

# The runs go two at a time, each an ngspice process on one core.
proc start {netlist corner liberty folder} {
    global driver scratch
    open |[list [info nameofexecutable] $driver $netlist $corner $liberty [file join $scratch $folder] 2>@1] r
}

set good_pipe    [start $good tt_025C_1v80 $liberty good_run]
set planted_pipe [start $planted tt_025C_1v80 $liberty planted_run]
lassign [finish $good_pipe] good_status good_output
lassign [finish $planted_pipe] planted_status planted_output

set bypassed_pipe [start $bypassed tt_025C_1v80 $liberty bypassed_run]
set kept_pipe     [start $kept ss_100C_1v60 $slow kept_run]
lassign [finish $bypassed_pipe] bypassed_status bypassed_output
lassign [finish $kept_pipe] kept_status kept_output

test glitch-run-schematic {every event passes on the schematic at tt} -body {
    list $good_status [lindex [split $good_output \n] end] \
        [llength [regexp -all -inline -line {^PASS  } $good_output]]
} -result {0 {glitch tt_025C_1v80: 36 events, 0 failed} 36}

test glitch-run-planted {the latch open on CLK high fails at tt} -body {
    set failures [llength [regexp -all -inline -line {^FAIL  } $planted_output]]
    list $planted_status [expr {$failures > 0}] \
        [regexp {^glitch tt_025C_1v80: 36 events, ([1-9]\d*) failed$} [lindex [split $planted_output \n] end]]
} -result {1 1 1}

test glitch-run-bypassed {the latch bypassed adds gclk pulses at tt} -body {
    set added [llength [regexp -all -inline -line {^FAIL  .*added a pulse: gclk rose to .* with the enable low} $bypassed_output]]
    list $bypassed_status [expr {$added > 0}] \
        [regexp {^glitch tt_025C_1v80: 36 events, ([1-9]\d*) failed$} [lindex [split $bypassed_output \n] end]]
} -result {1 1 1}

# Only the level of en can catch this fault, so every failure must name it.
test glitch-run-keeper {the high keeper always on leaves en off its rail at ss} -body {
    set failures [regexp -all -inline -line {^FAIL  .*$} $kept_output]
    set others [lsearch -all -inline -not -regexp $failures {^FAIL  \S+ +at \S+ ns  (cycle \d+ left en off its rail: en was \S+ V before the next rising edge of CLK with the enable low, )+en settled in }]
    list $kept_status [expr {[llength $failures] > 0}] $others \
        [regexp -line {^glitch ss_100C_1v60: en at most (\S+) V from its rail before a rising edge, limit 0\.160 V$} $kept_output] \
        [regexp {^glitch ss_100C_1v60: 36 events, ([1-9]\d*) failed$} [lindex [split $kept_output \n] end]]
} -result {1 1 {} 1 1}

cleanupTests
