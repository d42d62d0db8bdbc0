# ============================================================================
# scd_energy_doubled.tcl  Deliberate test bug, SCD energy doubled in Liberty
# ============================================================================

# This script plants a deliberate test bug. It rewrites a Liberty file in
# place, so it is run inside a throw-away copy of the project or on a copy of
# a Liberty, and the data pin energy test must fail on what it leaves. Every
# value of the rise_power and fall_power tables of pin SCD of
# acf_sedff_gated_1 is doubled.
#
# Usage, from the project root: tclsh tests/faults/scd_energy_doubled.tcl [LIBERTY]
# LIBERTY defaults to build/lib/acf__ss_100C_1v60.lib and is rewritten in
# place.

proc stop {message} {
    puts stderr "scd_energy_doubled: $message"
    exit 1
}

if {[llength $argv] > 1} {
    stop "usage: tclsh tests/faults/scd_energy_doubled.tcl \[LIBERTY\]"
}
set path [expr {[llength $argv] == 1 ? [lindex $argv 0] : "build/lib/acf__ss_100C_1v60.lib"}]
if {![file isfile $path]} {
    stop "the Liberty $path does not exist"
}
set channel [open $path r]
set lines [split [read $channel] \n]
close $channel

# ----------------------------------------------------------------------------
# Tables of the pin
# ----------------------------------------------------------------------------

# The cell, the pin and the group that each line lies in, from the lines
# that open them
set cell ""
set pin ""
set table ""
set changed 0
for {set index 0} {$index < [llength $lines]} {incr index} {
    set line [lindex $lines $index]
    if {[regexp {^\s*cell \("([^"]+)"\)} $line -> name]} {
        set cell $name
        set pin ""
        set table ""
    } elseif {[regexp {^\s*pin \("([^"]+)"\)} $line -> name]} {
        set pin $name
        set table ""
    } elseif {[regexp {^\s*(\w+)\s*\([^)]*\)\s*\{\s*$} $line -> group]} {
        set table [expr {$group in {rise_power fall_power} ? $group : ""}]
    } elseif {$cell eq "acf_sedff_gated_1" && $pin eq "SCD" && $table ne ""
              && [regexp {^(\s*values\s*\(")([^"]*)("\);.*)$} $line -> head numbers tail]} {
        set doubled {}
        foreach number [split $numbers ,] {
            set number [string trim $number]
            if {![string is double -strict $number]} {
                stop "line [expr {$index + 1}] of $path holds '$number', which is not a number"
            }
            lappend doubled [format %.6f [expr {2 * $number}]]
        }
        lset lines $index "$head[join $doubled {, }]$tail"
        set table ""
        incr changed
    }
}
if {$changed != 2} {
    stop "$path holds $changed power tables of SCD in acf_sedff_gated_1 where two were expected"
}

set temporary $path.planting
set channel [open $temporary w]
puts -nonewline $channel [join $lines \n]
close $channel
file rename -force $temporary $path

puts "scd_energy_doubled: $path: the rise_power and fall_power values of SCD in acf_sedff_gated_1 are doubled"
