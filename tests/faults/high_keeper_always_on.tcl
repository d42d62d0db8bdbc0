# ============================================================================
# high_keeper_always_on.tcl  Deliberate test bug, high keeper gate on VGND
# ============================================================================

# This script plants a deliberate test bug. It rewrites the netlist in place,
# so it is run inside a throw-away copy of the project or on a copy of a
# netlist, and the clock-gate glitch test must fail on what it leaves. The
# gate of the high keeper of acf_sedff_gated_1, the p-device between VPWR
# and en that gclkb clocks, is tied to VGND, so the keeper conducts in every
# phase. Whenever the latch or the low keeper pulls en low, the keeper fights
# it, so en sits off its rail and static current flows from VPWR to VGND.
#
# Usage, from the project root: tclsh tests/faults/high_keeper_always_on.tcl [NETLIST]
# NETLIST defaults to build/extracted/acf_sedff_gated_1.spice and is
# rewritten in place.

source [file join [file dirname [info script]] netlist.tcl]

proc stop {message} {
    puts stderr "high_keeper_always_on: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set path    [netlist::argument high_keeper_always_on]
set netlist [netlist::read $path]
set lines   [dict get $netlist lines]
set devices [dict get $netlist devices]
set nets    [dict get $netlist nets]

# ----------------------------------------------------------------------------
# High keeper
# ----------------------------------------------------------------------------

lassign [netlist::only $devices pfet gclkb vpwr en $path] keeper_line keeper_fields
if {![dict exists $nets vgnd]} {
    stop "$path has no device on the net VGND"
}

set ground [dict get $nets vgnd]

# ----------------------------------------------------------------------------
# Rewrite
# ----------------------------------------------------------------------------

set lines [netlist::set_gate $lines $keeper_line $ground $path]
netlist::write $path $lines

puts "high_keeper_always_on: $path: [lindex $keeper_fields 0] now takes $ground on its gate"
