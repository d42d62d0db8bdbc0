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
# 0.0122 ps) and a 13th to reach 0.01 ps. The finest resolution is lowered
# with the resolution here, so that only the step count is tried.
proc with_resolution {resolution script} {
    set saved [list $search::resolution $search::finest $search::limit]
    set search::resolution $resolution
    set search::finest $resolution
    set failed [catch {uplevel 1 $script} result]
    lassign $saved search::resolution search::finest search::limit
    return [list $failed $result]
}

proc steps_at {resolution} {
    lassign [with_resolution $resolution {
        set search::limit 100
        search::run {step_curve 0.0737} 0.0 test
    }] failed result
    if {$failed} {
        error $result
    }
    return [lindex $result 1]
}

test search-twelve-steps {a search that needs exactly 12 steps closes} -body {
    lassign [with_resolution 0.00002 {search::run {step_curve 0.0737} 0.0 test}] failed result
    list [steps_at 0.00002] $failed [lindex $result 1]
} -result {12 0 12}

test search-thirteenth-step {a search that needs a 13th step fails} -body {
    if {[steps_at 0.00001] != 13} {
        error "the search no longer needs exactly 13 steps"
    }
    lassign [with_resolution 0.00001 {search::run {step_curve 0.0737} 0.0 test}] failed result
    list $failed [string match "*did not close within 12 steps*" $result]
} -result {1 1}

test resolution-large {a limit of 20 ps or more is searched to 2 ps, either sign} -body {
    list [search::resolution_at 0.5] [search::resolution_at 0.02] [search::resolution_at -0.3]
} -result {0.002 0.002 0.002}

test resolution-tenth {just under 20 ps the resolution is a tenth of the limit} -body {
    format %.6f [search::resolution_at 0.0199]
} -result 0.001990

test resolution-finest {near zero the resolution stops at 0.1 ps} -body {
    list [search::resolution_at 0.0] [search::resolution_at 0.00099] [format %.6f [search::resolution_at 0.00101]]
} -result {0.0001 0.0001 0.000101}

# signoff tries each limit and a point 30 % short of it, which must fail
test search-three-ps {a boundary of 3 ps is written at most 4.2 ps, so 30 % short of it fails} -body {
    set found {}
    foreach seed {0.0 0.03 -0.04} {
        lassign [search::run {step_curve 0.003} $seed test] offset
        lappend found [expr {$offset >= 0.003 && $offset <= 0.0042 && 0.7 * $offset < 0.003}]
    }
    set found
} -result {1 1 1}

test search-two-ps {a boundary of 150 ps is written at most 2 ps past it} -body {
    lassign [search::run {step_curve 0.15} 0.1 test] offset
    expr {$offset >= 0.15 && $offset <= 0.152}
} -result 1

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

test levels-order {every assignment of two pins, counting up with the first most significant} -body {
    cells::levels {A B}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test cases-data-pin {D rising under setup stores 1, toggles Q, and tries both levels of SCD} -body {
    cells::constraint_cases $sedff D rise setup
} -result {{1 0 {{DE 1 SCD 0 SCE 0} {DE 1 SCD 1 SCE 0}} 1 1 0}}

test cases-scan-data {SCD under setup tries every level of the pins that SCE=1 ignores} -body {
    llength [lindex [cells::constraint_cases $sedff SCD fall setup] 0 2]
} -result 4

test cases-select-pin {DE rising under hold stores either level with Q holding} -body {
    set cases [cells::constraint_cases $sedff DE rise hold]
    list [llength $cases] [lsort -unique [lmap case $cases {lindex $case 4}]]
} -result {2 0}

test cases-scan-enable {SCE falling under setup has a toggling and a holding case at each level} -body {
    lmap case [cells::constraint_cases $sedff SCE fall setup] {lrange $case 0 1}
} -result {{0 1} {0 0} {1 0} {1 1}}

set gated [cells::describe acf_sedff_gated_1]

# The levels of DE in the states of every case that stores level over stored
proc sides_of {description pin edge kind level stored} {
    set levels {}
    foreach case [cells::constraint_cases $description $pin $edge $kind] {
        if {[lrange $case 0 1] eq [list $level $stored]} {
            lappend levels {*}[lmap side [lindex $case 2] {dict get $side DE}]
        }
    }
    return [lsort -unique $levels]
}

test cases-gated-de-low {a late SCE fall with DE low is a case of the gated cell, with SCD at either level} -body {
    set found {}
    foreach case [cells::constraint_cases $gated SCE fall setup] {
        if {[lrange $case 0 1] eq {0 0}} {
            foreach side [lindex $case 2] {
                lappend found [expr {[dict get $side DE] ? "DE1" : "D[dict get $side D]SCD[dict get $side SCD]"}]
            }
        }
    }
    lsort $found
} -result {D0SCD1 D1SCD0 D1SCD1 DE1}

test cases-window {where SCD equals Q with DE low, only the stages' disagreement stores D, so the case is a window} -body {
    lmap case [cells::constraint_cases $gated SCE fall setup] {
        if {[lindex $case 5]} {list [lrange $case 0 1] [lindex $case 2]} else continue
    }
} -result {{{0 0} {{D 1 DE 0 SCD 0}}} {{1 1} {{D 0 DE 0 SCD 1}}}}

test cases-no-window-recirc {a recirculating cell has no window case on any pin} -body {
    set windows 0
    foreach pin {D DE SCD SCE} {
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                foreach case [cells::constraint_cases $sedff $pin $edge $kind] {
                    incr windows [lindex $case 5]
                }
            }
        }
    }
    set windows
} -result 0

test cases-modes-agree-gated {where both levels of SCE keep Q, a gated cell still stores D, so the state is a case} -body {
    set found 0
    foreach case [cells::constraint_cases $gated SCE fall setup] {
        if {[lrange $case 0 1] eq {1 1} && {D 0 DE 0 SCD 1} in [lindex $case 2]} {
            set found 1
        }
    }
    set found
} -result 1

test cases-modes-agree-recirc {where both levels of SCE keep Q in a recirculating cell, the state is no case} -body {
    set found 0
    foreach case [cells::constraint_cases $sedff SCE fall setup] {
        foreach side [lindex $case 2] {
            if {[dict get $side DE] == 0 && [dict get $side SCD] == [lindex $case 1]} {
                set found 1
            }
        }
    }
    set found
} -result 0

test cases-gated-hold-de-low {an early SCE fall after the edge with DE low is a case of the gated cell at both levels} -body {
    list [sides_of $gated SCE fall hold 0 0] [sides_of $gated SCE fall hold 1 1]
} -result {{0 1} {0 1}}

test cases-data-pin-gated {a data pin of the gated cell keeps its one toggling case a level} -body {
    lmap case [cells::constraint_cases $gated D rise setup] {lrange $case 0 1}
} -result {{1 0}}

test outcomes-gated {a change of SCE with DE low can store D in the gated cell, in either order of levels} -body {
    set values {D 1 DE 0 SCD 0 Q 0}
    list [cells::outcomes $gated $values SCE {0 1}] [cells::outcomes $gated $values SCE {1 0}] \
        [cells::outcomes $sedff $values SCE {0 1}]
} -result {{0 1} {0 1} 0}

test core-input-composition {the gated cell's gate and core input make up its function over every input} -body {
    set wrong {}
    for {set code 0} {$code < 32} {incr code} {
        lassign [split [format %05b $code] ""] D DE SCD SCE Q
        set values [dict create D $D DE $DE SCD $SCD SCE $SCE Q $Q]
        set bit [expr {[cells::enable $gated $values] ? [cells::core_input $gated $values] : $Q}]
        if {$bit != [cells::next_state $gated $values]} {
            lappend wrong $values
        }
    }
    set wrong
} -result {}

test core-input-missing-pin {a core input without SCD is refused} -body {
    cells::core_input $gated {D 1 SCE 1}
} -returnCodes error -match glob -result {*SCD*}

# ----------------------------------------------------------------------------
# Worst of several variants
# ----------------------------------------------------------------------------

# Each variant passes from its own boundary up. The searches are counted.
proc boundary_search {boundaries variant seed} {
    lappend ::searched $variant
    return [expr {[dict get $boundaries $variant] + 0.001}]
}

proc boundary_check {boundaries variant offset} {
    lappend ::checked $variant
    return [expr {$offset >= [dict get $boundaries $variant]}]
}

proc worst_of {variants boundaries} {
    set ::searched {}
    set ::checked {}
    lassign [char::worst_of $variants 0.0 [list boundary_search $boundaries] [list boundary_check $boundaries]] offset worst
    return [list [format %.3f $offset] $worst $::searched $::checked]
}

test worst-of-second-passes {a second stored level that passes at the first answer keeps it, unsearched} -body {
    worst_of {q0 q1} {q0 0.100 q1 0.080}
} -result {0.101 q0 q0 q1}

test worst-of-second-fails {a second stored level that fails at the first answer is searched and wins} -body {
    worst_of {q1 q0} {q0 0.100 q1 0.080}
} -result {0.101 q0 {q1 q0} q0}

test worst-of-negative {negative limits keep the one nearer zero, in both orders} -body {
    list [worst_of {a b} {a -0.200 b -0.100}] [worst_of {b a} {a -0.200 b -0.100}]
} -result {{-0.099 b {a b} b} {-0.099 b b a}}

test worst-of-sides {every side state is run at the answer, and only a failing one searched} -body {
    worst_of {a b c d} {a 0.100 b 0.050 c 0.150 d 0.120}
} -result {0.151 c {a c} {b c d}}

set plain_low  {0 1 {DE 1} 0 1 0}
set plain_high {1 0 {DE 1} 1 1 0}
set window     {0 0 {DE 0} 0 0 1}

test order-worst-first {the worst plain variant leads, in either order of the list} -body {
    list [char::order [list $plain_low $plain_high $window] $plain_high] \
         [char::order [list $plain_high $plain_low $window] $plain_high]
} -result [list [list $plain_high $plain_low $window] [list $plain_high $plain_low $window]]

test order-window-never-leads {a window variant that was worst goes after every plain one} -body {
    char::order [list $plain_low $window $plain_high] $window
} -result [list $plain_low $plain_high $window]

test order-all-windows {variants that all fail only in a window are refused} -body {
    char::order [list $window] $window
} -returnCodes error -match glob -result {*window*}

# The searches and checks of worst_variant are replaced. Each variant passes
# from its own limit up, and the seed of every search is kept.
proc seeded {limits} {
    set ::seeds {}
    rename char::constraint_search saved_constraint_search
    rename char::passes saved_passes
    proc char::constraint_search {variant pin edge kind data_slew clock_slew seed settled {width ""}} {
        lappend ::seeds [list [lindex $variant 5] [format %.3f $seed] $width]
        return [list [dict get $::limits [lindex $variant 5]] 1 1]
    }
    proc char::passes {variant pin edge kind offset data_slew clock_slew settled} {
        expr {$offset >= [dict get $::limits [lindex $variant 5]]}
    }
    set ::limits $limits
    set failed [catch {char::worst_variant [list $::plain_low $::window] SCE fall setup 0.01 0.01 0.150 {} 0.008} result]
    rename char::constraint_search {}
    rename char::passes {}
    rename saved_constraint_search char::constraint_search
    rename saved_passes char::passes
    if {$failed} {
        error $result
    }
    list [format %.3f [lindex $result 0]] $::seeds
}

test window-search-climbs {a window variant that fails at the answer is searched from the answer upwards} -body {
    seeded {0 0.200 1 0.260}
} -result {0.260 {{0 0.150 0.008} {1 0.225 {}}}}

test window-passes-unsearched {a window variant that passes at the answer is not searched} -body {
    seeded {0 0.200 1 0.120}
} -result {0.200 {{0 0.150 0.008}}}

test variants-select-pin {a select pin gives a variant for each stored level and side state} -body {
    set variants [char::variants [cells::constraint_cases $sedff DE rise setup]]
    list [llength $variants] [lsort -unique [lmap variant $variants {lindex $variant 1}]] \
        [lsort -unique [lmap variant $variants {dict size [lindex $variant 2]}]]
} -result {4 {0 1} 3}

# ----------------------------------------------------------------------------
# Length of a constraint run
# ----------------------------------------------------------------------------

# The simulator is replaced by a Q that crosses 50 % at a given time after
# the clock edge, rising where it must switch and flipping from a held 0
# where it must hold. As in the real run, the stored bit is read 0.1 ns
# before the run ends, and a crossing after that is not seen.
proc fake_run {crossing pins edge stop direction} {
    set ::stop [expr {$stop - $edge}]
    set seen [expr {$edge + $crossing < $stop - 0.1}]
    if {$direction eq ""} {
        return [dict create bit $seen low 0.0 high [expr {$seen ? 1.8 : 0.0}]]
    }
    if {!$seen} {
        return [dict create bit 0 low 0.0 high 0.0]
    }
    return [dict create bit 1 delay $crossing low 0.0 high 1.8]
}

proc judged_with {crossing case pin edge kind reference} {
    set saved [expr {[info exists char::job] ? $char::job : {}}]
    rename char::judged_run saved_judged_run
    rename char::store saved_store
    proc char::judged_run {pins edge stop direction} "fake_run $crossing \$pins \$edge \$stop \$direction"
    proc char::store {bit {enable 0}} {}
    set char::job [dict create vdd 1.8 description $::sedff]
    set failed [catch {
        set measured [char::constraint_run $case $pin $edge $kind 0.3 0.053 0.053 \
            [expr {[lindex $case 4] ? $reference : ""}]]
        search::judge $measured [dict create bit [lindex $case 3] toggles [lindex $case 4]] $reference 1.8
    } result]
    rename char::judged_run {}
    rename char::store {}
    rename saved_judged_run char::judged_run
    rename saved_store char::store
    set char::job $saved
    if {$failed} {
        error $result
    }
    return [lindex $result 0]
}

set switching {1 0 {DE 1 SCD 0 SCE 0} 1 1}
set holding   {0 0 {D 1 SCD 0 SCE 0} 0 0}

test run-switch-before-deadline {Q crossing just before 1.10 times the settled delay passes} -body {
    judged_with 0.4399 $switching D rise setup 0.4
} -result 1

test run-switch-after-deadline {Q crossing just after 1.10 times the settled delay fails} -body {
    judged_with 0.4401 $switching D rise setup 0.4
} -result 0

test run-switch-length {a run in which Q must switch ends 0.5 ns past its push-out deadline} -body {
    judged_with 0.4 $switching D rise setup 0.4
    format %.3f $::stop
} -result 0.940

test run-hold-late-flip {Q that must hold and flips late in the tail fails} -body {
    list [judged_with 5.5 $holding DE fall setup 1.0] [format %.1f $::stop]
} -result {0 6.0}

test run-hold-quiet {Q that holds to the end of the tail passes} -body {
    judged_with 6.5 $holding DE fall setup 1.0
} -result 1

test pins-clock-history {CLK starts high and falls a low phase before the edge under test} -body {
    lassign [char::constraint_pins $switching D rise setup 0.2 0.01 0.01] pins clock_time data_time
    set events {}
    foreach pin {CLK D} {
        lassign [dict get $pins $pin] start changes
        lappend events $pin $start {*}[lmap change $changes {format "%.4f:%d" {*}[lrange $change 0 1]}]
    }
    list [format %.4f $clock_time] [format %.4f $data_time] $events
} -result {4.3083 4.1083 {CLK 1 0.3083:0 4.3083:1 D 0 4.1083:1}}

test pins-long-setup {a setup longer than the low phase moves the edge, not the low phase} -body {
    lassign [char::constraint_pins $switching D rise setup 5.0 0.01 0.01] pins clock_time data_time
    list [format %.4f $clock_time] [format %.4f $data_time] [format %.4f [lindex [dict get $pins CLK] 1 0 0]]
} -result {5.3083 0.3083 1.3083}

# The bit and enable with which a constraint run starts
proc started_with {description case pin edge} {
    set saved [expr {[info exists char::job] ? $char::job : {}}]
    rename char::judged_run saved_judged_run
    rename char::store saved_store
    proc char::judged_run {pins edge stop direction} {return {bit 0 low 0.0 high 0.0}}
    proc char::store {bit {enable 0}} {set ::started [list $bit $enable]}
    set char::job [dict create vdd 1.8 description $description]
    set failed [catch {char::constraint_run $case $pin $edge setup 0.2 0.01 0.01} result]
    rename char::judged_run {}
    rename char::store {}
    rename saved_judged_run char::judged_run
    rename saved_store char::store
    set char::job $saved
    if {$failed} {
        error $result
    }
    return $::started
}

test start-enable-gated {a gated cell starts with the enable of the levels before the data edge, in both senses} -body {
    list [started_with $gated {0 0 {D 1 DE 0 SCD 0} 0 0 1} SCE fall] \
         [started_with $gated {1 0 {D 1 DE 0 SCD 1} 1 1 0} SCE rise] \
         [started_with $gated {1 0 {D 1 SCD 0 SCE 0} 1 1 0} DE rise] \
         [started_with $gated {0 0 {D 1 SCD 0 SCE 0} 0 0 0} DE fall]
} -result {{0 1} {0 0} {0 0} {0 1}}

test start-enable-recirc {a cell without an enable latch always starts with the enable at 0} -body {
    started_with $sedff {0 0 {D 1 DE 0 SCD 0} 0 0 0} SCE fall
} -result {0 0}

# ----------------------------------------------------------------------------
# Pulse widths
# ----------------------------------------------------------------------------

test pulse-cases-counting {a gated low pulse starts with the counting state, its gate open, then shut} -body {
    set cases [cells::pulse_cases $gated low]
    list [llength $cases] [lrange $cases 0 1]
} -result {24 {{0 {D 1 DE 1 SCD 0 SCE 0} 1} {0 {D 1 DE 1 SCD 0 SCE 0} 0}}}

test pulse-cases-toggle {every pulse case stores a new bit, at both stored levels} -body {
    set wrong 0
    set stored {}
    foreach case [cells::pulse_cases $gated low] {
        lassign $case bit side
        lappend stored $bit
        if {[cells::next_state $gated [dict merge $side [dict create Q $bit]]] == $bit} {
            incr wrong
        }
    }
    list $wrong [lsort -unique $stored]
} -result {0 {0 1}}

test pulse-cases-high {a gated high pulse takes the enable of its state alone} -body {
    set cases [cells::pulse_cases $gated high]
    list [llength $cases] [lsort -unique [lmap case $cases {lindex $case 2}]]
} -result {12 1}

test pulse-cases-recirc {a cell without an enable latch has one case a state, with the enable at 0} -body {
    set cases [cells::pulse_cases $sedff low]
    list [llength $cases] [lsort -unique [lmap case $cases {lindex $case 2}]] [lindex $cases 0]
} -result {12 0 {0 {D 1 DE 1 SCD 0 SCE 0} 0}}

# The simulator is replaced by a cell that stores the new bit, with its
# settled delay, from a width given for each case up.
proc pulse_with {boundaries cases} {
    set saved [expr {[info exists char::job] ? $char::job : {}}]
    set saved_searches $char::searches
    rename char::pulse_run saved_pulse_run
    proc char::pulse_run {level width clock_slew case} {
        set stored [lindex $case 0]
        if {$width >= [dict get $::boundaries $case]} {
            return [dict create bit [expr {!$stored}] delay 0.5 low 0.0 high 1.8]
        }
        return [dict create bit $stored low 0.0 high 1.8]
    }
    set ::boundaries $boundaries
    set char::job [dict create vdd 1.8 description $::gated]
    set settled {0.01 {rise 0.5 fall 0.5}}
    set failed [catch {char::worst_pulse $cases low 0.01 0.3 $settled} result]
    rename char::pulse_run {}
    rename saved_pulse_run char::pulse_run
    set char::job $saved
    set char::searches $saved_searches
    if {$failed} {
        error $result
    }
    lassign $result width worst
    list [expr {$width >= 0.6 && $width <= 0.602}] $worst
}

set open_case {0 {D 1 DE 1 SCD 0 SCE 0} 1}
set shut_case {0 {D 1 DE 1 SCD 0 SCE 0} 0}

test pulse-worst-second {the greater width of a later case is kept} -body {
    pulse_with [dict create $open_case 0.6 $shut_case 0.45] [list $shut_case $open_case]
} -result [list 1 $open_case]

test pulse-worst-first {the greater width of the first case is kept} -body {
    pulse_with [dict create $open_case 0.6 $shut_case 0.45] [list $open_case $shut_case]
} -result [list 1 $open_case]

# The CLK events and the starting state of one pulse run
proc pulse_events {level width case} {
    set saved [expr {[info exists char::job] ? $char::job : {}}]
    rename char::judged_run saved_judged_run
    rename char::store saved_store
    proc char::judged_run {pins edge stop direction} {
        set ::events [list [format %.4f $edge] $direction \
            [lindex [dict get $pins CLK] 0] {*}[lmap event [lindex [dict get $pins CLK] 1] {format "%.4f:%d" {*}[lrange $event 0 1]}]]
        return {}
    }
    proc char::store {bit {enable 0}} {set ::started [list $bit $enable]}
    set char::job [dict create vdd 1.8 description $::gated]
    set failed [catch {char::pulse_run $level $width 0.01 $case} result]
    rename char::judged_run {}
    rename char::store {}
    rename saved_judged_run char::judged_run
    rename saved_store char::store
    set char::job $saved
    if {$failed} {
        error $result
    }
    list $::started $::events
}

test pulse-run-low {a low pulse starts with CLK high and the gate as the case holds it} -body {
    pulse_events low 0.5 $open_case
} -result {{0 1} {0.8083 rise 1 0.3083:0 0.8083:1}}

test pulse-run-high {a high pulse follows a 4 ns low phase, storing 0 over 1} -body {
    pulse_events high 0.25 {1 {D 0 DE 1 SCD 0 SCE 0} 1}
} -result {{1 1} {4.3083 fall 1 0.3083:0 4.3083:1 4.5583:0}}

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

# 30 sites of 0.46 um make 13.8 um, and 13.8 um x 2.72 um = 37.536 um2.
test area-by-hand {the area of acf_sedff_recirc_1 from its LEF width} -body {
    format %.4f [liberty::lef_area [file join $root cells sedff_recirc acf_sedff_recirc_1.lef] acf_sedff_recirc_1]
} -result 37.5360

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
# CPU time and transient counts
# ----------------------------------------------------------------------------

set stat_cases [file join $root tests cases char]
set ticks [exec getconf CLK_TCK]

test stat-times {own and waited children's CPU come from a stat line whose name holds spaces} -body {
    lassign [ngspice::stat_times [file join $stat_cases stat_spaces.txt]] own children
    list [expr {$own == 300.0 / $ticks}] [expr {$children == 1500.0 / $ticks}]
} -result {1 1}

test stat-short {a stat line that ends before its CPU times fails} -body {
    ngspice::stat_times [file join $stat_cases stat_short.txt]
} -returnCodes error -match glob -result {*ends before its CPU times}

test stat-garbled {a CPU time that is not a count of ticks fails} -body {
    ngspice::stat_times [file join $stat_cases stat_garbled.txt]
} -returnCodes error -match glob -result {*gives '5x' where a CPU time in ticks was expected}

test stat-missing {a missing stat file fails} -body {
    ngspice::stat_times [file join $stat_cases nosuch.txt]
} -returnCodes error -match glob -result {cannot read CPU times: *}

test stat-self {this process has used some CPU and is its own reader} -body {
    lassign [ngspice::stat_times /proc/self/stat] own children
    expr {$own > 0 && $children >= 0}
} -result 1

source [file join $root char jobtime.tcl]

test jobtime-transients {the transient count is read from a job's record} -body {
    jobtime::transients $stat_cases
} -result 1725

test jobtime-no-record {a job without its record fails} -body {
    jobtime::transients [file join $scratch nosuch]
} -returnCodes error -match glob -result {the job wrote no *job.txt}

test jobtime-garbled-record {a record without a transient count fails} -body {
    set folder [file join $scratch garbled_job]
    file mkdir $folder
    set channel [open [file join $folder job.txt] w]
    puts $channel "acf_sedff_recirc_1 tt_025C_1v80 many transients"
    close $channel
    jobtime::transients $folder
} -returnCodes error -match glob -result {*holds no transient count*}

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

# A sample of a job (one clock-to-Q run, one clock energy run and two
# searches) is run twice, each time in a fresh ngspice process, and must
# give the same figures to the last digit.
set sample_script {
    lassign $argv root netlist folder
    source [file join $root char characterise.tcl]
    char::open_job acf_sedff_recirc_1 tt_025C_1v80 $netlist $folder
    dict set char::job leakage 0.0
    set settled [dict create rise [char::settled 0.053 0]]
    set figures [list \
        [char::arc_run 0.053 0.0035] \
        [char::clock_run 0.053 {DE 0 SCE 0 D !Q SCD !Q}] \
        [char::constraint_search {1 0 {DE 1 SCD 0 SCE 0} 1 1} D rise setup 0.053 0.053 0.15 $settled] \
        [char::constraint_search {0 0 {D 1 SCD 0 SCE 0} 0 0} DE fall setup 0.053 0.053 0.15 $settled]]
    char::close_job
    puts [list sample $figures]
}

test job-sample-repeatable {a sample of a job run twice gives the same figures} -body {
    set netlist [file join $root build extracted acf_sedff_recirc_1.spice]
    if {![file isfile $netlist]} {
        error "$netlist is missing: make test builds it"
    }
    set script [file join $scratch sample.tcl]
    set channel [open $script w]
    puts $channel $sample_script
    close $channel
    set outputs {}
    foreach run {1 2} {
        set output [exec [info nameofexecutable] $script $root $netlist [file join $scratch sample$run] 2>@1]
        set line [lsearch -inline -glob [split $output \n] {sample *}]
        if {$line eq ""} {
            error "the sample printed no figures: $output"
        }
        lappend outputs $line
    }
    list [expr {[lindex $outputs 0] eq [lindex $outputs 1]}] [llength [lindex $outputs 0 1]]
} -result {1 4}

cleanupTests
