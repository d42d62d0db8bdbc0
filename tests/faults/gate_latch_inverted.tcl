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

source [file join [file dirname [info script]] netlist.tcl]

proc stop {message} {
    puts stderr "gate_latch_inverted: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set path    [netlist::argument gate_latch_inverted]
set netlist [netlist::read $path]
set lines   [dict get $netlist lines]
set devices [dict get $netlist devices]
set nets    [dict get $netlist nets]
set names   [dict get $netlist names]

# ----------------------------------------------------------------------------
# Latch devices
# ----------------------------------------------------------------------------

lassign [netlist::only $devices pfet clk vpwr plu $path] up_line up_fields
lassign [netlist::only $devices nfet gclkb nld vgnd $path] down_line down_fields
if {[dict exists $nets clkb]} {
    stop "$path already has a net clkb"
}

# ----------------------------------------------------------------------------
# Inverter in the netlist's own form
# ----------------------------------------------------------------------------

set clock  [lindex $up_fields 2]
set supply [netlist::terminal $up_fields vpwr]
set ground [netlist::terminal $down_fields vgnd]
set inverter [netlist::inverter $names $up_fields $down_fields CLKB $clock clkb $ground $supply $path]

# ----------------------------------------------------------------------------
# Rewrite
# ----------------------------------------------------------------------------

set lines [netlist::set_gate $lines $up_line clkb $path]
set lines [netlist::set_gate $lines $down_line $clock $path]
set lines [netlist::insert_after $lines $up_line $inverter]
netlist::write $path $lines

puts "gate_latch_inverted: $path: [lindex $up_fields 0] now takes clkb, [lindex $down_fields 0] takes $clock, inverter [lindex $inverter 0 0] and [lindex $inverter 1 0] added"
