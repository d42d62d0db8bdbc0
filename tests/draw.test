# ============================================================================
# draw.test  Gap report of the drawing aid in magic/draw
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set draw    [file join $root magic draw]
set cases   [file join $root tests cases draw]
set cdl     [file join $cases nand2.cdl]
set scratch [file join $root build tests draw]

file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of a column list with a string map applied
proc altered {case name map} {
    set text [read_text [file join $::cases $case.py]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the map $map changes nothing in $case.py"
    }
    set path [file join $::scratch $name.py]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc python {args} {
    return [exec python3 {*}$args 2>@1]
}

# The row of gap j as a dict
proc gap {report j} {
    foreach line [split $report \n] {
        if {[lindex $line 0] eq $j} {
            lassign $line index island nets width minimum rule slack
            return [dict create nets $nets width $width minimum $minimum rule $rule slack $slack \
                routes [lrange $line 7 end]]
        }
    }
    error "no row for gap $j in:\n$report"
}

proc report {columns} {
    return [python [file join $::draw gaps.py] $columns $::cdl]
}

# ----------------------------------------------------------------------------
# Rule minimum and slack
# ----------------------------------------------------------------------------

test zero-slack {two pads in one row set the middle gap at poly.2, with no slack} -body {
    set row [gap [report [file join $cases nand2_same_row.py]] 1]
    list [dict get $row minimum] [dict get $row rule] [dict get $row slack]
} -result {330 poly.2 0}

test slack-to-give {pads in two rows leave the contacted gap 50 nm over licon.11} -body {
    set row [gap [report [file join $cases nand2_two_rows.py]] 1]
    list [dict get $row minimum] [dict get $row rule] [dict get $row slack]
} -result {280 licon.11 50}

test past-minimum {a gap 5 nm under its minimum shows a negative slack} -body {
    set columns [altered nand2_same_row narrow [list "('g', 330, 'n1'" "('g', 325, 'n1'"]]
    dict get [gap [report $columns] 1] slack
} -result -5

test end-gaps {a contact at an island's end needs licon.11 and licon.5a, 265 nm} -body {
    set report [report [file join $cases nand2_two_rows.py]]
    list [dict get [gap $report 0] minimum] [dict get [gap $report 2] minimum] [dict get [gap $report 2] slack]
} -result {265 265 35}

test pad-moved {a pad moved away from the gap gives its 60 nm back} -body {
    set columns [altered nand2_same_row moved [list "'MPB', {'pad': 'low'}" "'MPB', {'pad': 'low', 'dx': 60}"]]
    set row [gap [report $columns] 1]
    list [dict get $row minimum] [dict get $row rule]
} -result {280 licon.11}

test total {the report ends with the slack in all and the width in sites} -body {
    lindex [split [report [file join $cases nand2_two_rows.py]] \n] end
} -result {slack in all: 90 nm; width 1840 nm, 4 sites}

# ----------------------------------------------------------------------------
# Refused column lists
# ----------------------------------------------------------------------------

test bad-height {a gate contact over the p diffusion is refused} -body {
    report [file join $cases nand2_bad_height.py]
} -returnCodes error -match glob -result {*gate contact height 2000*}

test split-too-close {split contacts closer than poly.2 allows are refused} -body {
    set columns [altered nand2_two_rows split [list \
        "('c', 'MNA', 'MPA', {'pad': 'low'})" "('c', 'MNA', 'MPB', {'npad': 'low', 'ppad': 1300})" \
        "('c', 'MNB', 'MPB', {'pad': 'high'})" "('c', 'MNB', 'MPA', {'npad': 'low', 'ppad': 'high'})"]]
    report $columns
} -returnCodes error -match glob -result {*MNA/MPB*under the 540 nm that poly.2 needs*}

test missing-device {a column list that leaves out a device is refused} -body {
    report [altered nand2_two_rows missing [list "('c', 'MNB', 'MPB', {'pad': 'high'}), " ""]]
} -returnCodes error -match glob -result {*devices not placed*MNB*}

test no-file {a column list that does not exist is refused} -body {
    report [file join $scratch absent.py]
} -returnCodes error -match glob -result {*absent*}

# ----------------------------------------------------------------------------
# Routes in the report
# ----------------------------------------------------------------------------

test routes {the routed report names Y over the gaps that its wire crosses} -body {
    set output [python [file join $draw negotiate.py] [file join $cases nand2_two_rows.py] $cdl \
        [file join $scratch nand2.paint] 8]
    set report [string range $output [string first "gap  island" $output] end]
    list [dict get [gap $report 1] routes] [dict get [gap $report 2] routes]
} -result {{li1 Y mcon Y met1 Y} -}

test trunk-spacing {a trunk 5 nm inside met1.2 of a rail is refused before routing} -body {
    python [file join $draw negotiate.py] [file join $cases nand2_trunk_rail.py] $cdl \
        [file join $scratch trunk.paint] 8
} -returnCodes error -match glob -result {*trunk of Y at y 2275 comes within 140 nm of VPWR*}

test trunk-at-spacing {a trunk exactly met1.2 from the rail is routed} -body {
    set columns [altered nand2_trunk_rail trunk_spaced [list "'metal1', 2275)" "'metal1', 2270)"]]
    set output [python [file join $draw negotiate.py] $columns $cdl [file join $scratch spaced.paint] 8]
    lindex [split $output \n] end
} -result {W 1840 sites 4 conflicts 0}

test pin-pads-overlap {two pin pads that overlap on one track are refused before routing} -body {
    python [file join $draw negotiate.py] [file join $cases pins_same_track.py] [file join $cases pins.cdl] \
        [file join $scratch pins.paint] 4
} -returnCodes error -match glob -result {*pin pad of D at y 850 comes within 140 nm of DE*}

test pin-pads-apart {pin pads on two tracks are routed} -body {
    set columns [altered pins_same_track pins_two_tracks \
        [list "('c', 'MNE', 'MPE', {'pad': 'low'})" "('c', 'MNE', 'MPE', {'pad': 'high'})"]]
    set output [python [file join $draw negotiate.py] $columns [file join $cases pins.cdl] \
        [file join $scratch pins_apart.paint] 4]
    lindex [split $output \n] end
} -result {W 1840 sites 4 conflicts 0}

cleanupTests
