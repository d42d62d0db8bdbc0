# ============================================================================
# char.test  Characteriser: search, judgement, states and output
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests char]

file delete -force $scratch
file mkdir $scratch

source [file join $root char characterise.tcl]

proc read_file {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Judgement of one offset
# ----------------------------------------------------------------------------

set toggle [dict create bit 1 toggles 1]
set hold   [dict create bit 0 toggles 0]

test judge-pushout-at-limit {a push-out of exactly 10 % passes} -body {
    lindex [search::judge {bit 1 delay 0.55 low 0 high 1.8} $toggle 0.5 1.8] 0
} -result 1

test judge-pushout-past-limit {a push-out just past 10 % fails} -body {
    lindex [search::judge {bit 1 delay 0.5501 low 0 high 1.8} $toggle 0.5 1.8] 0
} -result 0

test judge-no-switch {Q that never switches fails, with no metric} -body {
    search::judge {bit 0 low 0 high 0.01} $toggle 0.5 1.8
} -result {0 {}}

test judge-wrong-bit {a wrong stored bit fails even with a delay} -body {
    search::judge {bit 0 delay 0.5 low 0 high 1.8} $toggle 0.5 1.8
} -result {0 {}}

test judge-hold-within {Q that must hold passes at a 10 % excursion} -body {
    lindex [search::judge {bit 0 low 0 high 0.18} $hold 0.5 1.8] 0
} -result 1

test judge-hold-past {Q that must hold fails just past a 10 % excursion} -body {
    lindex [search::judge {bit 0 low 0 high 0.1801} $hold 0.5 1.8] 0
} -result 0

test judge-hold-high-rail {Q held high is judged from its low extreme} -body {
    list [lindex [search::judge {bit 1 low 1.62 high 1.8} {bit 1 toggles 0} 0.5 1.8] 0] \
         [lindex [search::judge {bit 1 low 1.6199 high 1.8} {bit 1 toggles 0} 0.5 1.8] 0]
} -result {1 0}

test judge-missing-bit {a run without the stored bit is an error} -body {
    search::judge {low 0 high 1.8} $toggle 0.5 1.8
} -returnCodes error -match glob -result {*did not measure bit*}

test judge-garbled-bit {a stored bit that is not 0 or 1 is an error} -body {
    search::judge {bit x low 0 high 1.8} $toggle 0.5 1.8
} -returnCodes error -match glob -result {*stored bit is 'x'*}

# ----------------------------------------------------------------------------
# Search on known curves
# ----------------------------------------------------------------------------

# Clock-to-Q of a setup search: the bit is lost below 0.3 ns, and the delay
# is pushed out by 10 ps / (offset - 0.3 ns) above it, so the 10 % point of a
# 0.5 ns delay is at 0.5 ns.
proc pushout_curve {offset} {
    if {$offset <= 0.3} {
        return [search::judge {bit 0 low 0 high 0} {bit 1 toggles 1} 0.5 1.8]
    }
    set delay [expr {0.5 + 0.01 / ($offset - 0.3)}]
    return [search::judge [dict create bit 1 delay $delay low 0 high 1.8] {bit 1 toggles 1} 0.5 1.8]
}

# Pass or fail only, as where Q must hold and its excursion jumps.
proc step_curve {edge offset} {
    return [list [expr {$offset >= $edge}] ""]
}

test search-pushout-closes {a seeded search on a push-out curve closes within the limit} -body {
    lassign [search::run pushout_curve 0.48 test] offset steps
    list [expr {$offset >= 0.5 && $offset - 0.5 <= $search::resolution}] [expr {$steps <= $search::limit}]
} -result {1 1}

test search-pushout-far-seed {a seed 80 ps off still closes within the limit} -body {
    lassign [search::run pushout_curve 0.42 test] offset steps
    list [expr {$offset >= 0.5 && $offset - 0.5 <= $search::resolution}] [expr {$steps <= $search::limit}]
} -result {1 1}

test search-both-directions {the bracket widens downwards as well as upwards} -body {
    lassign [search::run {step_curve -0.2} 0.0 test] low
    lassign [search::run {step_curve 0.2} 0.0 test] high
    list [expr {abs($low + 0.2) <= $search::resolution}] [expr {abs($high - 0.2) <= $search::resolution}]
} -result {1 1}

# Pass or fail alone leaves only bisection after the ladder, so a 50 ps
# bracket takes 12 steps to reach a resolution of 0.02 ps (50 ps / 2^12 is
# 0.0122 ps) and a 13th to reach 0.01 ps.
proc steps_at {resolution} {
    set saved [list $search::resolution $search::limit]
    set search::resolution $resolution
    set search::limit 100
    set failed [catch {search::run {step_curve 0.0737} 0.0 test} result]
    lassign $saved search::resolution search::limit
    if {$failed} {
        error $result
    }
    return [lindex $result 1]
}

test search-twelve-steps {a search that needs exactly 12 steps closes} -body {
    set saved $search::resolution
    set search::resolution 0.00002
    set failed [catch {search::run {step_curve 0.0737} 0.0 test} result]
    set search::resolution $saved
    list [steps_at 0.00002] $failed [lindex $result 1]
} -result {12 0 12}

test search-thirteenth-step {a search that needs a 13th step fails} -body {
    if {[steps_at 0.00001] != 13} {
        error "the search no longer needs exactly 13 steps"
    }
    set saved $search::resolution
    set search::resolution 0.00001
    set failed [catch {search::run {step_curve 0.0737} 0.0 test} result]
    set search::resolution $saved
    list $failed [string match "*did not close within 12 steps*" $result]
} -result {1 1}

test search-straddle-bound {with the real resolution no search needs more than 9 steps} -body {
    set most 0
    foreach edge {0.0737 0.2348 -0.61 1.37} {
        set most [expr {max($most, [lindex [search::run [list step_curve $edge] 0.0 test] 1])}]
    }
    foreach seed {0.40 0.45 0.48 0.52 0.6} {
        set most [expr {max($most, [lindex [search::run pushout_curve $seed test] 1])}]
    }
    expr {$most <= 9}
} -result 1

test bracket-near-seed {a seed within 25 ps costs the two runs of the bracket} -body {
    set count 0
    set curve [list apply {{x} {upvar #0 count count; incr count; list [expr {$x >= 0.31}] ""}}]
    lassign [search::bracket $curve 0.32 test] low low_result high high_result
    list [format %.3f $low] [format %.3f $high] $count
} -result {0.295 0.345 2}

test bracket-far-seed {a seed 1 ns off is walked to a 50 ps bracket that holds the answer} -body {
    lassign [search::bracket {step_curve 1.31} 0.3 test] low low_result high high_result
    list [expr {$low < 1.31 && $high >= 1.31}] [expr {$high - $low <= 0.0501}] \
         [lindex $low_result 0] [lindex $high_result 0]
} -result {1 1 0 1}

test bracket-limit {an answer beyond the ladder's reach fails} -body {
    search::bracket {step_curve 100.0} 0.0 test
} -returnCodes error -match glob -result {*no pass and fail within 20 ladder steps*}

test search-garbled-evaluation {an evaluation that returns nonsense is an error} -body {
    search::run {apply {{x} {return "maybe"}}} 0.0 test
} -returnCodes error -match glob -result {*returned 'maybe'*}

# ----------------------------------------------------------------------------
# States and worst cases
# ----------------------------------------------------------------------------

set sedff [cells::describe acf_sedff_recirc_1]

test cases-data-pin {D rising under setup stores 1, toggles Q, and tries both levels of SCD} -body {
    cells::constraint_cases $sedff D rise setup
} -result {{1 0 {{DE 1 SCD 0 SCE 0} {DE 1 SCD 1 SCE 0}} 1 1}}

test cases-scan-data {SCD under setup tries every level of the pins that SCE=1 ignores} -body {
    llength [lindex [cells::constraint_cases $sedff SCD fall setup] 0 2]
} -result 4

test cases-select-pin {DE rising under hold stores either level with Q holding} -body {
    set cases [cells::constraint_cases $sedff DE rise hold]
    list [llength $cases] [lsort -unique [lmap case $cases {lindex $case 4}]]
} -result {2 0}

test cases-scan-enable {SCE falling under setup toggles Q at both levels} -body {
    lmap case [cells::constraint_cases $sedff SCE fall setup] {lrange $case 0 1}
} -result {{0 1} {1 0}}

test worst-grid-first-greater {the greater offset is kept when the first grid holds it} -body {
    char::worst_grid {{0.01 0.01} 0.30 {0.5 0.01} 0.10} {{0.01 0.01} 0.20 {0.5 0.01} 0.40}
} -result {{0.01 0.01} 0.30 {0.5 0.01} 0.40}

test worst-grid-second-greater {the greater offset is kept when the second grid holds it} -body {
    char::worst_grid {{0.01 0.01} 0.20 {0.5 0.01} 0.40} {{0.01 0.01} 0.30 {0.5 0.01} 0.10}
} -result {{0.01 0.01} 0.30 {0.5 0.01} 0.40}

test worst-grid-negative {negative holds keep the one nearer zero} -body {
    list [char::worst_grid {k -0.20} {k -0.10}] [char::worst_grid {k -0.10} {k -0.20}]
} -result {{k -0.10} {k -0.10}}

test corner-name {a corner is read from its name} -body {
    cells::corner ss_100C_1v60
} -result {name ss_100C_1v60 process ss temp 100 vdd 1.6}

test corner-cold {a corner below zero is read from its name} -body {
    cells::corner ff_n40C_1v95
} -result {name ff_n40C_1v95 process ff temp -40 vdd 1.95}

test corner-short-digits {a corner name with too few digits is refused, not read as 1.08 V} -body {
    cells::corner tt_25C_1v8
} -returnCodes error -match glob -result {*not a corner name*}

test corner-wrong-kit {a corner named for another kit is refused} -body {
    cells::corner nokit_025C_1v80
} -returnCodes error -match glob -result {*not a corner name*}

test enable-gated {the latched enable of a gated cell is DE or SCE, in both orders} -body {
    set gated [cells::describe acf_sedff_gated_1]
    list [cells::enable $gated {CLK 1 D 0 DE 1 SCD 0 SCE 0}] [cells::enable $gated {CLK 1 D 0 DE 0 SCD 0 SCE 1}] \
        [cells::enable $gated {CLK 1 D 1 DE 0 SCD 1 SCE 0}]
} -result {1 1 0}

test enable-recirc {a cell without an enable latch has none} -body {
    cells::enable [cells::describe acf_sedff_recirc_1] {CLK 1 D 0 DE 1 SCD 0 SCE 1}
} -result 0

test enable-missing-pin {a state without SCE is refused} -body {
    cells::enable [cells::describe acf_sedff_gated_1] {CLK 1 D 0 DE 0 SCD 0}
} -returnCodes error -match glob -result {*SCE*}

test family-unknown {a cell of no known family is refused} -body {
    cells::describe nokit_dff_1
} -returnCodes error -match glob -result {*no family*}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

test wave-ramp {a ramp crosses 50 % at its event and runs 20-80 % in the slew} -body {
    set points [wave::pwl 0 {{2.0 1 0.06}} 1.8]
    lassign [lrange $points 2 end] begin low end high
    list [format %.4f [expr {($begin + $end) / 2 * 1e9}]] [format %.4f [expr {0.6 * ($end - $begin) * 1e9}]] $high
} -result {2.0000 0.0600 1.8}

test wave-short-pulse {a pulse shorter than its ramps keeps both 50 % crossings} -body {
    set points [wave::pwl 0 {{2.0 1 0.6} {2.2 0 0.6}} 1.8]
    lassign [lrange $points 2 end] t1 v1 t2 v2 t3 v3
    set rise [expr {$t1 + ($t2 - $t1) * 0.9 / $v2}]
    set fall [expr {$t2 + ($t3 - $t2) * ($v2 - 0.9) / $v2}]
    list [format %.4f [expr {$rise * 1e9}]] [format %.4f [expr {$fall * 1e9}]] [expr {$v2 < 1.8}]
} -result {2.0000 2.2000 1}

test wave-before-zero {a ramp that starts before time 0 is an error} -body {
    wave::pwl 0 {{0.1 1 1.5}} 1.8
} -returnCodes error -match glob -result {*before time 0*}

# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

test parse-found {measurements are read by name} -body {
    ngspice::parse {{tcq                 =  6.653245e-10 targ=  6.7e-09 trig=  6.0e-09}} {tcq}
} -result {tcq 6.653245e-10}

test parse-failed-measure {a failed measurement is left out, not zeroed} -body {
    ngspice::parse {{Error: measure  tcq  trig(TARG) : out of interval} { meas tran tcq trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 fall=1 failed!}} {tcq}
} -result {}

test parse-garbled {an unreadable value is an error} -body {
    ngspice::parse {{tcq = 6.6e-10x}} {tcq}
} -returnCodes error -match glob -result {*unreadable value*}

test parse-simulator-error {a simulator error voids the run} -body {
    ngspice::parse {{Error: timestep too small}} {tcq}
} -returnCodes error -match glob -result {*timestep too small*}

test parse-empty {no output at all measures nothing} -body {
    ngspice::parse {} {tcq}
} -result {}

test require-missing {a measurement that ngspice did not print fails the job} -body {
    set char::job {cell acf_sedff_recirc_1 corner tt_025C_1v80}
    char::require [ngspice::parse {} {late}] {late} "constraint run"
} -returnCodes error -result {acf_sedff_recirc_1 at tt_025C_1v80: constraint run: ngspice did not measure late}

test level-between-rails {Q left between the rails fails the job} -body {
    set char::job {cell acf_sedff_recirc_1 corner tt_025C_1v80 vdd 1.8}
    char::bit 0.9 "clock-to-Q run"
} -returnCodes error -match glob -result {*Q is at 0.9 V, between the rails}

# ----------------------------------------------------------------------------
# Liberty output
# ----------------------------------------------------------------------------

# 37 sites of 0.46 um make 17.02 um, and 17.02 um x 2.72 um = 46.2944 um2.
test area-by-hand {the area of acf_sedff_recirc_1 from its LEF width} -body {
    format %.4f [liberty::lef_area [file join $root cells sedff_recirc acf_sedff_recirc_1.lef] acf_sedff_recirc_1]
} -result 46.2944

test area-missing-lef {a missing LEF is an error} -body {
    liberty::lef_area [file join $scratch none.lef] acf_sedff_recirc_1
} -returnCodes error -match glob -result {*no LEF*}

test area-garbled-lef {a LEF with an unreadable size is an error} -body {
    set path [file join $scratch garbled.lef]
    set channel [open $path w]
    puts $channel "MACRO acf_sedff_recirc_1\n  SIZE 17.02x BY 2.72 ;\nEND acf_sedff_recirc_1"
    close $channel
    liberty::lef_area $path acf_sedff_recirc_1
} -returnCodes error -match glob -result {*unreadable SIZE*}

test clock-capacitance-orders {the greatest clock capacitance is taken in either order of states} -body {
    set low  {0.053 {rise_capacitance 0.0015 fall_capacitance 0.0017}}
    set high {0.053 {rise_capacitance 0.0019 fall_capacitance 0.0016}}
    list [liberty::clock_capacitance [dict create !DE $low DE $high] 0.053] \
         [liberty::clock_capacitance [dict create DE $high !DE $low] 0.053]
} -result {{0.0019 0.0017} {0.0019 0.0017}}

test clock-capacitance-none {no clock state at all is an error} -body {
    liberty::clock_capacitance {} 0.053
} -returnCodes error -match glob -result {*no clock state*}

test number-garbled {a value that is not a number never reaches the Liberty} -body {
    liberty::number nan
} -returnCodes error -match glob -result {*not a number*}

test library-not-a-cell {a cell group file that is not one whole group is refused} -body {
    set path [file join $scratch broken.lib]
    set channel [open $path w]
    puts $channel "    cell (\"acf_sedff_recirc_1\") \{\n        area : 1.0;"
    close $channel
    liberty::write_library [file join $scratch out.lib] [cells::corner tt_025C_1v80] [list $path]
} -returnCodes error -match glob -result {*not one whole cell group*}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

proc job {arguments} {
    global root
    set command [list [info nameofexecutable] [file join $root char characterise.tcl] {*}$arguments]
    set pipe [open |[list {*}$command 2>@1] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

test job-missing-netlist {a job without its netlist fails and names it} -body {
    lassign [job [list acf_sedff_recirc_1 tt_025C_1v80 [file join $scratch none.spice] \
        [file join $root cells sedff_recirc acf_sedff_recirc_1.lef] [file join $scratch missing]]] status output
    list $status [string match "*no extracted netlist*" $output]
} -result {1 1}

# make test runs the tt_025C_1v80 job of acf_sedff_recirc_1 twice, once for
# the library and once more beside it; the two cell groups must be equal to
# the byte.
test job-repeatable {one characterisation job run twice gives the same Liberty} -body {
    set built  [file join $root build char tt_025C_1v80 acf_sedff_recirc_1 cell.lib]
    set repeat [file join $root build repeat tt_025C_1v80 acf_sedff_recirc_1 cell.lib]
    foreach path [list $built $repeat] {
        if {![file isfile $path]} {
            error "$path is missing: make test builds it"
        }
    }
    expr {[read_file $repeat] eq [read_file $built]}
} -result 1

cleanupTests
