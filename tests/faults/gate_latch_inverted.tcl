# ============================================================================
# gate_latch_inverted.tcl  Deliberate test bug, enable latch open on CLK high
# ============================================================================

# This script plants a deliberate test bug. It rewrites the netlist in place,
# so it is run inside a throw-away copy of the project or on a copy of a
# netlist, and the clock-gate glitch test must fail on what it leaves. The
# clock sense of the enable latch of acf_sedff_gated_1 is inverted, so that
# its pull-up and pull-down conduct while CLK is high: the pull-up device
# gated by CLK takes an inverted CLK (net clkb, from an added inverter) and
# the clocked pull-down device takes CLK in place of gclkb.
#
# Usage, from the project root: tclsh tests/faults/gate_latch_inverted.tcl [NETLIST]
# NETLIST defaults to build/extracted/acf_sedff_gated_1.spice and is
# rewritten in place.

proc stop {message} {
    puts stderr "gate_latch_inverted: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

if {[llength $argv] > 1} {
    stop "usage: tclsh tests/faults/gate_latch_inverted.tcl \[NETLIST\]"
}
set path [expr {[llength $argv] == 1 ? [lindex $argv 0] : "build/extracted/acf_sedff_gated_1.spice"}]
if {![file isfile $path]} {
    stop "the netlist $path does not exist"
}
set channel [open $path r]
set lines [split [read $channel] \n]
close $channel

# Device lines, each with the index of its first line and its fields taken
# over any continuation lines
set devices {}
set nets [dict create]
set names [dict create]
for {set index 0} {$index < [llength $lines]} {incr index} {
    set text [lindex $lines $index]
    if {![regexp -nocase {^\s*[xm]} $text]} {
        continue
    }
    set first $index
    while {[regexp {^\s*\+} [lindex $lines [expr {$index + 1}]]]} {
        incr index
        append text " " [string range [string trimleft [lindex $lines $index]] 1 end]
    }
    set fields [regexp -all -inline {\S+} $text]
    if {[llength $fields] < 6} {
        stop "line [expr {$first + 1}] of $path is no device: [lindex $lines $first]"
    }
    lappend devices [list $first $fields]
    dict set names [string tolower [lindex $fields 0]] 1
    foreach net [lrange $fields 1 4] {
        dict set nets [string tolower $net] 1
    }
}

# ----------------------------------------------------------------------------
# Latch devices
# ----------------------------------------------------------------------------

proc terminals_are {fields one other} {
    set pair [list [string tolower [lindex $fields 1]] [string tolower [lindex $fields 3]]]
    return [expr {$pair eq [list $one $other] || $pair eq [list $other $one]}]
}

set pull_ups {}
set pull_downs {}
foreach device $devices {
    lassign $device first fields
    set gate  [string tolower [lindex $fields 2]]
    set model [string tolower [lindex $fields 5]]
    if {[string match *pfet* $model] && $gate eq "clk" && [terminals_are $fields vpwr plu]} {
        lappend pull_ups $device
    }
    if {[string match *nfet* $model] && $gate eq "gclkb" && [terminals_are $fields nld vgnd]} {
        lappend pull_downs $device
    }
}
if {[llength $pull_ups] != 1} {
    stop "$path holds [llength $pull_ups] p-devices with gate CLK between VPWR and plu, where exactly one was expected"
}
if {[llength $pull_downs] != 1} {
    stop "$path holds [llength $pull_downs] n-devices with gate gclkb between nld and VGND, where exactly one was expected"
}
if {[dict exists $nets clkb]} {
    stop "$path already has a net clkb"
}

lassign [lindex $pull_ups 0] up_line up_fields
lassign [lindex $pull_downs 0] down_line down_fields

# ----------------------------------------------------------------------------
# Inverter in the netlist's own form
# ----------------------------------------------------------------------------

set prefix [string index [lindex $up_fields 0] 0]
set clock  [lindex $up_fields 2]
set supply [lindex $up_fields [expr {[string equal -nocase [lindex $up_fields 1] vpwr] ? 1 : 3}]]
set ground [lindex $down_fields [expr {[string equal -nocase [lindex $down_fields 1] vgnd] ? 1 : 3}]]
if {![regexp -nocase {^(.*)nfet_01v8$} [lindex $down_fields 5] -> library]} {
    stop "the pull-down device [lindex $down_fields 0] is a [lindex $down_fields 5], not an nfet_01v8"
}
set sizes "w=0.42 l=0.15"
foreach field [lrange $down_fields 6 end] {
    if {[string match W=* $field]} {
        set sizes "W=0.42 L=0.15"
    }
}

set inverter {}
foreach {suffix drain model bulk} [list \
        CLKBN clkb ${library}nfet_01v8     [lindex $down_fields 4] \
        CLKBP clkb ${library}pfet_01v8_hvt [lindex $up_fields 4]] {
    set name $prefix$suffix
    if {[dict exists $names [string tolower $name]]} {
        stop "$path already has a device $name"
    }
    set source [expr {$suffix eq "CLKBN" ? $ground : $supply}]
    lappend inverter "$name $drain $clock $source $bulk $model $sizes"
}

# ----------------------------------------------------------------------------
# Rewrite
# ----------------------------------------------------------------------------

# The gate is the third field, so it must be on the device's first line.
foreach {line gate} [list $up_line clkb $down_line $clock] {
    set text [lindex $lines $line]
    if {![regsub {^(\s*\S+\s+\S+\s+)\S+} $text "\\1$gate" text]} {
        stop "the gate of the device on line [expr {$line + 1}] of $path is not on its first line"
    }
    lset lines $line $text
}
set after $up_line
while {[regexp {^\s*\+} [lindex $lines [expr {$after + 1}]]]} {
    incr after
}
set lines [linsert $lines [expr {$after + 1}] {*}$inverter]

set temporary $path.planting
set channel [open $temporary w]
puts -nonewline $channel [join $lines \n]
close $channel
file rename -force $temporary $path

puts "gate_latch_inverted: $path: [lindex $up_fields 0] now takes clkb, [lindex $down_fields 0] takes $clock, inverter [lindex $inverter 0 0] and [lindex $inverter 1 0] added"
