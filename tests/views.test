# ============================================================================
# views.test  Views that magic/views.tcl writes from a .mag
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set probe   [file join $cases acf_probe_1.mag]
set scratch [file join $root build tests views]
set working [file join $scratch working]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

file delete -force $scratch
file mkdir $working

proc read_file {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs views.tcl with the given settings; an empty value leaves one unset.
# Returns the exit status and everything Magic printed.
proc views {cell mag build} {
    global root magicrc working
    set command [list env -u ACF_CELL -u ACF_MAG -u ACF_BUILD]
    foreach {name value} [list ACF_CELL $cell ACF_MAG $mag ACF_BUILD $build] {
        if {$value ne ""} {
            lappend command $name=$value
        }
    }
    lappend command magic -dnull -noconsole -rcfile $magicrc [file join $root magic views.tcl]

    # Magic runs in a scratch folder, where it drops any file it cannot place.
    set here [pwd]
    cd $working
    set failed [catch {open |[list {*}$command < /dev/null 2>@1] r} pipe]
    cd $here
    if {$failed} {
        error $pipe
    }
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $output]
}

# Exit status, and whether views.tcl named the cell and said the words.
proc refused {cell mag build words} {
    lassign [views $cell $mag $build] status output
    list $status [string match "*views.tcl: $cell: *$words*" $output]
}

# ----------------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------------

test views-missing-cell {a cell without a layout fails and is named} -body {
    set mag [file join $cases acf_nosuch_1.mag]
    refused acf_nosuch_1 $mag [file join $scratch missing] "acf_nosuch_1.mag does not exist"
} -result {1 1}

test views-unset {a call without a cell name fails} -body {
    lassign [views "" $probe [file join $scratch unset]] status output
    list $status [string match "*views.tcl: ACF_CELL is not set*" $output]
} -result {1 1}

test views-wrong-name {a layout of another name fails} -body {
    refused acf_other_1 $probe [file join $scratch wrong] "does not hold a cell of this name"
} -result {1 1}

# ----------------------------------------------------------------------------
# Garbled layouts
# ----------------------------------------------------------------------------

set text [read_file $probe]
set garbled [dict create \
    empty     "" \
    prose     "This is not a layout.\n" \
    binary    [binary format c* {0 6 0 2 0 3 -1 -2 -3 10 13 0}] \
    truncated [join [lrange [split $text "\n"] 0 11] "\n"] \
    rect      [string map {"rect 0 -17 75 17" "rect 0 -17 75"} $text] \
    number    [string map {"rect 0 -17 75 17" "rect 0 -17 75 1x7"} $text] \
    layer     [string map {"<< locali >>" "<< nolayer >>"} $text] \
    kit       [string map {"tech sky130A" "tech nokit"} $text] \
    label     [string map {"flabel locali s 29 250" "flabel nolayer s 29 250"} $text] \
    property  [string map {"string FIXED_BBOX 0 0 184 544\n" ""} $text] \
    outside   [string map {"magscale 1 2" "magscale 1 2\nrect 0 0 10 10"} $text] \
]

dict for {case content} $garbled {
    test views-garbled-$case "a garbled layout ($case) fails and is named" -body {
        set mag [write_file [file join $scratch garbled $case acf_probe_1.mag] $content]
        refused acf_probe_1 $mag [file join $scratch garbled $case build] ""
    } -result {1 1}
}

test views-garbled-message {a garbled layout is refused with its line} -body {
    set mag [file join $scratch garbled number acf_probe_1.mag]
    refused acf_probe_1 $mag [file join $scratch garbled number build] "line 12: bad shape in locali"
} -result {1 1}

test views-stale {a failed run leaves no view of an earlier run} -body {
    set build [file join $scratch stale]
    set lef [write_file [file join $build lef acf_probe_1.lef] "MACRO acf_probe_1\n"]
    views acf_probe_1 [file join $scratch garbled layer acf_probe_1.mag] $build
    file exists $lef
} -result 0

test views-blocked-folder {a file where an output folder belongs fails} -body {
    set build [file join $scratch blocked]
    write_file [file join $build lef] "a file where the folder should be\n"
    refused acf_probe_1 $probe $build ""
} -result {1 1}

# A LEF folder that points where no file can be made. Magic then writes the
# LEF into its working folder instead, which must be left clean.
test views-unwritten {a view that Magic cannot write fails} -body {
    set build [file join $scratch unwritten]
    file mkdir $build
    file link -symbolic [file join $build lef] /proc/self
    list {*}[refused acf_probe_1 $probe $build "could not open"] \
        [file exists [file join $working acf_probe_1.lef]]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Probe cell
# ----------------------------------------------------------------------------

set before [read_file $probe]
set listing [lsort [glob -directory $cases *]]
set build [file join $scratch probe]
lassign [views acf_probe_1 $probe $build] probe_status probe_output

test views-probe {the probe cell gives every view} -body {
    set sizes {}
    foreach view {gds/acf_probe_1.gds lef/acf_probe_1.lef magic/acf_probe_1.spice} {
        lappend sizes [expr {[file size [file join $build $view]] > 0}]
    }
    list $probe_status {*}$sizes
} -result {0 1 1 1}

test views-gds {the GDS opens with a stream header} -body {
    binary scan [read_file [file join $build gds acf_probe_1.gds]] SS length record
    list $length [format %04x $record]
} -result {6 0002}

test views-lef-size {the LEF is the cell width by 2.72 um} -body {
    regexp -line {FIXED_BBOX (\d+) (\d+) (\d+) (\d+)} $before -> left bottom right top
    set expected [format "%.3f BY %.3f" [expr {($right - $left) * 0.005}] [expr {($top - $bottom) * 0.005}]]
    regexp -line {^\s*SIZE (\S+ BY \S+) ;} [read_file [file join $build lef acf_probe_1.lef]] -> size
    list $size $expected
} -result {{0.920 BY 2.720} {0.920 BY 2.720}}

test views-lef-pins {a signal pin keeps its li1 shape and the rest is obstruction} -body {
    set lef [read_file [file join $build lef acf_probe_1.lef]]
    list \
        [regexp {PIN A\n.*?LAYER li1 ;\n\s*RECT 0\.145 1\.000 0\.315 1\.700 ;.*?END A\n} $lef] \
        [regexp {\n  OBS\n.*\n\s*LAYER li1 ;\n\s*RECT 0\.605 1\.000 0\.775 1\.700 ;\n  END\n} $lef] \
        [regexp {SITE unithd ;} $lef] \
        [regexp {CLASS CORE ;} $lef]
} -result {1 1 1 1}

# The probe's two rail mcons, at 5 nm a unit: rect 75 527 109 561 and
# rect 75 -17 109 17.
test views-lef-mcon {every mcon of the layout is an obstruction in the LEF} -body {
    set lef [read_file [file join $build lef acf_probe_1.lef]]
    regexp {\n  OBS\n\s*LAYER mcon ;\n\s*RECT 0\.375 2\.635 0\.545 2\.805 ;\n\s*RECT 0\.375 -0\.085 0\.545 0\.085 ;\n\s*LAYER li1 ;} $lef
} -result 1

test views-lef-no-mcon {a layout without an mcon fails and leaves no LEF} -body {
    set text [read_file $probe]
    regsub {<< viali >>\n(rect [^\n]*\n)*} $text "" text
    set mag [write_file [file join $scratch nomcon acf_probe_1.mag] $text]
    set nomcon [file join $scratch nomcon build]
    list {*}[refused acf_probe_1 $mag $nomcon "has no mcon"] [file exists [file join $nomcon lef acf_probe_1.lef]]
} -result {1 1 0}

test views-spice {the netlist holds the cell with its ports} -body {
    regexp -line -inline {^\.subckt acf_probe_1 .*$} [read_file [file join $build magic acf_probe_1.spice]]
} -result {{.subckt acf_probe_1 A VGND VNB VPB VPWR}}

test views-source-untouched {the .mag is unchanged and nothing is written beside it} -body {
    list [expr {[read_file $probe] eq $before}] \
        [expr {[lsort [glob -directory $cases *]] eq $listing}] \
        [file exists [file join $build magic ext acf_probe_1 acf_probe_1.ext]]
} -result {1 1 1}

test views-lef-repeatable {a LEF written twice is identical} -body {
    set again [file join $scratch again]
    lassign [views acf_probe_1 $probe $again] status
    list $status [expr {[read_file [file join $again lef acf_probe_1.lef]] eq [read_file [file join $build lef acf_probe_1.lef]]}]
} -result {0 1}

cleanupTests
