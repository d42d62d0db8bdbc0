# ============================================================================
# probe.tcl  Cell runs just past a limit of its Liberty
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char cells.tcl]
source [file join $root char wave.tcl]
source [file join $root char ngspice.tcl]
source [file join $root char libread.tcl]
source [file join $root char search.tcl]

namespace eval probe {
    variable first_edge   2.0
    variable phase        4.0
    variable move         1.0
    variable tail         6.0
    variable side_slew    0.05
    variable load         5e-15
    variable step         0.01
    variable maximum_step 0.05
    variable keys         {cell limit point margin first states}
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# A case file holds one "key value" pair a line, in Tcl list syntax, with
# comment lines starting with #.
proc probe::read_case {path} {
    variable keys
    if {![file isfile $path]} {
        error "no probe case at $path"
    }
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string index [string trim $line] 0] ne "#"} {
            lappend lines $line
        }
    }
    close $channel
    set text [join $lines \n]
    set name [file rootname [file tail $path]]
    if {![string is list $text] || [llength $text] % 2 != 0} {
        error "$path: the case is not a list of key and value pairs"
    }
    set case [dict create name $name]
    foreach {key value} $text {
        if {$key ni $keys} {
            error "$path: unknown key '$key'"
        }
        if {[dict exists $case $key]} {
            error "$path: $key is given twice"
        }
        dict set case $key $value
    }
    foreach key $keys {
        if {![dict exists $case $key]} {
            error "$path: no $key"
        }
    }
    if {[catch {check_case $case} message]} {
        error "$path: $message"
    }
    return $case
}

proc probe::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e6} {
        error "$what '$value' is not a number"
    }
    return $value
}

# A limit is {setup PIN EDGE}, {hold PIN EDGE} or {width LEVEL}. Returns
# the pin that moves (CLK for a width) and the number of slews of a point.
proc probe::limit_shape {description limit} {
    switch -- [lindex $limit 0] {
        setup - hold {
            lassign $limit kind pin edge
            if {[llength $limit] != 3 || $pin ni [dict get $description inputs] || $pin eq "CLK"
                    || $edge ni {rise fall}} {
                error "the limit '$limit' is not {setup|hold PIN rise|fall} for a data pin of the cell"
            }
            return [list $pin 2]
        }
        width {
            if {[llength $limit] != 2 || [lindex $limit 1] ni {high low}} {
                error "the limit '$limit' is not {width high|low}"
            }
            return [list CLK 1]
        }
    }
    error "the limit '$limit' is not a setup, hold or width"
}

# Every level of a state names each data pin but the one that moves, as 0,
# 1, Q or !Q.
proc probe::check_levels {description levels moving what} {
    if {![string is list $levels] || [llength $levels] % 2 != 0} {
        error "$what '$levels' is not a list of pins and levels"
    }
    set wanted {}
    foreach pin [dict get $description inputs] {
        if {$pin ne "CLK" && $pin ne $moving} {
            lappend wanted $pin
        }
    }
    if {[lsort [dict keys $levels]] ne [lsort $wanted] || [dict size $levels] != [llength $levels] / 2} {
        error "$what '$levels' must give each of $wanted once"
    }
    dict for {pin value} $levels {
        if {$value ni {0 1 Q !Q}} {
            error "$what gives $pin the level '$value', not 0, 1, Q or !Q"
        }
    }
}

proc probe::check_case {case} {
    set description [cells::describe [dict get $case cell]]
    lassign [limit_shape $description [dict get $case limit]] moving slews
    set point [dict get $case point]
    if {![string is list $point] || [llength $point] != $slews} {
        error "the point '$point' must hold $slews slews"
    }
    foreach slew $point {
        if {[number $slew "the slew"] <= 0} {
            error "the slew $slew is not positive"
        }
    }
    if {[number [dict get $case margin] "the margin"] < 0} {
        error "the margin [dict get $case margin] is negative"
    }
    check_levels $description [dict get $case first] $moving "the first edge"
    if {[llength [dict get $case states]] == 0} {
        error "no states"
    }
    foreach state [dict get $case states] {
        check_levels $description $state $moving "the state"
    }

    # The first edge must store q0 whatever was stored before it
    set first [dict get $case first]
    if {$moving ne "CLK"} {
        dict set first $moving [levels $case before]
    }
    foreach q0 {0 1} {
        foreach before {0 1} {
            set values [dict merge [cells::resolve $first $q0] [dict create Q $before]]
            if {[cells::next_state $description $values] != $q0} {
                error "the first edge '[dict get $case first]' does not store Q = $q0 from Q = $before"
            }
        }
    }
}

# The level of the moving pin before and after its edge, and the one that
# the edge under test must capture
proc probe::levels {case which} {
    lassign [dict get $case limit] kind pin edge
    set before [expr {$edge eq "rise" ? 0 : 1}]
    switch -- $which {
        before   {return $before}
        after    {return [expr {!$before}]}
        captured {return [expr {$kind eq "setup" ? !$before : $before}]}
    }
    error "levels: unknown '$which'"
}

# The bit that the edge under test must store, from the cell's function
proc probe::expected {description case state q0} {
    set values [dict merge [cells::resolve $state $q0] [dict create Q $q0]]
    if {[lindex [dict get $case limit] 0] ne "width"} {
        dict set values [lindex [dict get $case limit] 1] [levels $case captured]
    }
    return [cells::next_state $description $values]
}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# The limit at the case's point, in ns
proc probe::liberty_limit {path case} {
    if {![file isfile $path]} {
        error "the Liberty $path does not exist"
    }
    set library [libread::read_file $path]
    set unit [libread::attribute $library time_unit]
    if {$unit ne "1ns"} {
        error "$path gives its times in $unit, where 1ns was expected"
    }
    set cell [libread::cell $library [dict get $case cell]]
    set limit [dict get $case limit]
    set point [dict get $case point]
    if {[lindex $limit 0] eq "width"} {
        set pin CLK
        set type min_pulse_width
        set table [expr {[lindex $limit 1] eq "high" ? "rise_constraint" : "fall_constraint"}]
        set at [dict create related_pin_transition [lindex $point 0]]
    } else {
        lassign $limit kind pin edge
        set type ${kind}_rising
        set table ${edge}_constraint
        set at [dict create related_pin_transition [lindex $point 0] constrained_pin_transition [lindex $point 1]]
    }
    set found {}
    foreach timing [libread::groups [libread::group $cell pin $pin] timing] {
        if {[libread::attribute $timing timing_type ""] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "pin $pin of [dict get $case cell] in $path has [llength $found] $type groups"
    }
    return [libread::lookup $library [libread::group [lindex $found 0] $table] $at]
}

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

# The first edge stores q0. The state is then taken a move into the phase
# before the one under test: the low phase ahead of the edge under test for
# a setup, a hold or a high width, and the high phase for a low width.
# offset is the distance of the moving pin from the edge under test, or the
# width of the pulse. Returns {waves edge stop}, waves pin -> {start events}.
proc probe::schedule {description case state q0 offset} {
    variable first_edge
    variable phase
    variable move
    variable tail
    variable side_slew

    set limit [dict get $case limit]
    set point [dict get $case point]
    set clock_slew [lindex $point 0]
    set first [cells::resolve [dict get $case first] $q0]
    set later [cells::resolve $state $q0]

    set clock [list [list $first_edge 1 $clock_slew]]
    if {[lindex $limit 0] eq "width" && [lindex $limit 1] eq "low"} {
        set moved [expr {$first_edge + $move}]
        set fall  [expr {$first_edge + $phase}]
        set edge  [expr {$fall + $offset}]
        lappend clock [list $fall 0 $clock_slew] [list $edge 1 $clock_slew]
    } else {
        set fall  [expr {$first_edge + $phase}]
        set moved [expr {$fall + $move}]
        set edge  [expr {$fall + $phase}]
        lappend clock [list $fall 0 $clock_slew] [list $edge 1 $clock_slew]
        if {[lindex $limit 0] eq "width"} {
            lappend clock [list [expr {$edge + $offset}] 0 $clock_slew]
        }
    }

    set waves [dict create CLK [list 0 $clock]]
    dict for {pin level} $first {
        set events {}
        if {[dict get $later $pin] != $level} {
            lappend events [list $moved [dict get $later $pin] $side_slew]
        }
        dict set waves $pin [list $level $events]
    }
    if {[lindex $limit 0] ne "width"} {
        lassign $limit kind pin
        set data_slew [lindex $point 1]
        set time [expr {$kind eq "setup" ? $edge - $offset : $edge + $offset}]
        set begin [expr {$time - [wave::ramp_time $data_slew] / 2.0}]
        if {$begin < $moved - 1e-9} {
            error [format "%s would start to move at %.3f ns, before the state is taken at %.3f ns" $pin $begin $moved]
        }
        dict set waves $pin [list [levels $case before] [list [list $time [levels $case after] $data_slew]]]
    }
    return [list $waves $edge [expr {$edge + $tail}]]
}

# The run that a push-out is judged against: the moving pin changes with
# the state for a setup, never for a hold, and a width lasts a whole phase.
proc probe::reference_schedule {description case state q0} {
    variable phase
    variable move
    lassign [dict get $case limit] kind pin
    switch -- $kind {
        width {
            return [schedule $description $case $state $q0 $phase]
        }
        setup {
            set ramp [wave::ramp_time [lindex [dict get $case point] 1]]
            return [schedule $description $case $state $q0 [expr {$phase - $move - $ramp / 2.0}]]
        }
        hold {
            lassign [schedule $description $case $state $q0 0.0] waves edge stop
            dict set waves $pin [list [levels $case before] {}]
            return [list $waves $edge $stop]
        }
    }
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc probe::ns {value} {
    return [format %.6g [expr {$value * 1e-9}]]
}

proc probe::write_deck {path description corner netlist models} {
    variable load
    set vdd [dict get $corner vdd]
    set cell [dict get $description cell]
    set lines {}
    lappend lines "* $cell Liberty probes at [dict get $corner name]"
    lappend lines ".lib \"$models\" [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include \"$netlist\""
    lappend lines "x1 [string tolower [dict get $description ports]] $cell"
    lappend lines "vvgnd vgnd 0 0"
    lappend lines "vvnb  vnb  0 0"
    lappend lines "vvpb  vpb  0 $vdd"
    lappend lines "vvpwr vpwr 0 $vdd"
    foreach pin [dict get $description inputs] {
        set name [string tolower $pin]
        lappend lines "v$name $name 0 pwl(0 0 1 0)"
    }
    lappend lines "cload q 0 $load"
    ngspice::write_deck $path $lines
}

# The measurements of one run: Q just before the edge under test, late in
# the tail and at its extremes after the edge, and the clock-to-Q delay
# where Q must switch
proc probe::measures {edge stop direction vdd clock_slew} {
    set half [expr {$vdd / 2.0}]
    set before [expr {$edge - [wave::ramp_time $clock_slew] / 2.0 - 0.05}]
    set measures [list \
        start "find v(q) at=[ns $before]" \
        late  "find v(q) at=[ns [expr {$stop - 0.1}]]" \
        low   "min v(q) from=[ns [expr {$edge - 0.2}]] to=[ns $stop]" \
        high  "max v(q) from=[ns [expr {$edge - 0.2}]] to=[ns $stop]"]
    if {$direction ne ""} {
        lappend measures delay "trig v(clk) val=$half td=[ns [expr {$edge - 0.1}]] rise=1 targ v(q) val=$half td=[ns [expr {$edge - 0.1}]] $direction=1"
    }
    return $measures
}

# Reads the results of one run into the form that search::judge takes.
# Q must sit at q0 before the edge under test, or the run proves nothing.
proc probe::measured {results q0 vdd} {
    foreach name {start late low high} {
        if {![dict exists $results $name]} {
            error "ngspice did not measure $name"
        }
    }
    set start [dict get $results start]
    if {$start > 0.1 * $vdd && $start < 0.9 * $vdd} {
        error "Q was at $start V, between the rails, before the edge under test"
    }
    if {($start > $vdd / 2.0) != $q0} {
        error "the first edge did not store Q = $q0"
    }
    set measured [dict create \
        bit  [expr {[dict get $results late] > $vdd / 2.0}] \
        low  [dict get $results low] \
        high [dict get $results high]]
    if {[dict exists $results delay]} {
        dict set measured delay [expr {[dict get $results delay] * 1e9}]
    }
    return $measured
}

proc probe::simulate {session description schedule vdd clock_slew direction} {
    variable step
    variable maximum_step
    lassign $schedule waves edge stop

    # Every run starts from a fresh circuit, because an operating point
    # found from the last run's solution left floating nodes elsewhere and
    # moved a limit by several ps.
    set setup {reset}
    foreach pin [dict get $description inputs] {
        lassign [dict get $waves $pin] start events
        if {[llength $events] == 0} {
            set points [list 0 [expr {$start * $vdd}] 1 [expr {$start * $vdd}]]
        } else {
            set points [wave::pwl $start $events $vdd]
        }
        lappend setup "alter @v[string tolower $pin]\[pwl\] = \[ [join $points { }] \]"
    }
    set measures [measures $edge $stop $direction $vdd $clock_slew]
    return [ngspice::transient $session $setup [ns $step] [ns $stop] [ns $maximum_step] $measures]
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

# Returns {pass text}. reference is the settled clock-to-Q in ns where Q
# must switch.
proc probe::judge {measured expected q0 reference vdd} {
    set toggles [expr {$expected != $q0}]
    lassign [search::judge $measured [dict create bit $expected toggles $toggles] $reference $vdd] pass metric
    set bit [dict get $measured bit]
    if {$bit != $expected} {
        return [list 0 "Q stored $bit where $expected was expected"]
    }
    if {$toggles} {
        if {![dict exists $measured delay]} {
            return [list 0 "Q never crossed 50 %"]
        }
        set text [format "clock-to-Q %.3f ns against %.3f ns, %+.1f %%" \
            [dict get $measured delay] $reference [expr {100.0 * ([dict get $measured delay] / $reference - 1.0)}]]
        return [list $pass $text]
    }
    set text [format "Q held %d, moved %.1f %% of VDD" $expected [expr {100.0 * ($metric + $search::excursion)}]]
    return [list $pass $text]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc probe::describe_run {case state q0 limit offset} {
    set levels [lmap {pin value} [cells::resolve $state $q0] {string cat $pin=$value}]
    set kind [lindex [dict get $case limit] 0]
    if {$kind eq "width"} {
        set what [format "CLK %s for %.3f ns (%.3f + %.3f)" [lindex [dict get $case limit] 1] $offset $limit [dict get $case margin]]
    } else {
        lassign [dict get $case limit] kind pin edge
        set side [expr {$kind eq "setup" ? "before" : "after"}]
        set what [format "%s %s %.3f ns %s CLK (%s %.3f + %.3f)" $pin [expr {$edge eq "rise" ? "rises" : "falls"}] \
            $offset $side $kind $limit [dict get $case margin]]
    }
    return "[dict get $case name] q0=$q0 [join $levels { }]: $what"
}

# Runs every case on its cell's netlist in one ngspice process a cell.
# Returns the count of failed runs.
proc probe::main {netlists corner_name liberty folder paths} {
    set started [clock milliseconds]
    set corner [cells::corner $corner_name]
    set vdd [dict get $corner vdd]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "no combined models at $models"
    }
    if {[llength $paths] == 0} {
        error "no probe cases"
    }

    set cells [dict create]
    foreach path $paths {
        set case [read_case $path]
        dict set case value [liberty_limit $liberty $case]
        dict lappend cells [dict get $case cell] $case
    }

    set runs 0
    set failures 0
    dict for {cell cases} $cells {
        set description [cells::describe $cell]
        set netlist [file join $netlists $cell.spice]
        ngspice::check_ports $netlist $cell [dict get $description ports]
        file mkdir [file join $folder $cell]
        set deck [file join $folder $cell deck.sp]
        write_deck $deck $description $corner [file normalize $netlist] $models
        set session [ngspice::start $deck [file join $folder $cell] [file join $folder $cell ngspice.log]]
        set failed [catch {
            foreach case $cases {
                set limit [dict get $case value]
                set offset [expr {$limit + [dict get $case margin]}]
                set clock_slew [lindex [dict get $case point] 0]
                foreach state [dict get $case states] {
                    foreach q0 {0 1} {
                        set expected [expected $description $case $state $q0]
                        set direction ""
                        set reference 1.0
                        if {$expected != $q0} {
                            set direction [expr {$expected ? "rise" : "fall"}]
                            set settled [measured [simulate $session $description \
                                [reference_schedule $description $case $state $q0] $vdd $clock_slew $direction] $q0 $vdd]
                            if {![dict exists $settled delay] || [dict get $settled bit] != $expected} {
                                error "[describe_run $case $state $q0 $limit $offset]: the reference run did not switch Q"
                            }
                            set reference [dict get $settled delay]
                        }
                        set results [simulate $session $description \
                            [schedule $description $case $state $q0 $offset] $vdd $clock_slew $direction]
                        lassign [judge [measured $results $q0 $vdd] $expected $q0 $reference $vdd] pass text
                        incr runs
                        if {!$pass} {
                            incr failures
                        }
                        puts "[expr {$pass ? "PASS" : "FAIL"}]  [describe_run $case $state $q0 $limit $offset]: $text"
                    }
                }
            }
        } message]
        ngspice::stop $session
        if {$failed} {
            error $message
        }
    }
    puts [format "probe %s: %d runs, %d failed, %.1f s (Liberty %s)" $corner_name $runs $failures \
        [expr {([clock milliseconds] - $started) / 1000.0}] [file tail $liberty]]
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh bench/probe.tcl NETLIST_FOLDER CORNER LIBERTY FOLDER CASE..."
        exit 2
    }
    if {[catch {probe::main {*}[lrange $argv 0 3] [lrange $argv 4 end]} failures]} {
        puts "probe: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
