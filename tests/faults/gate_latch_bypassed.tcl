# ============================================================================
# gate_latch_bypassed.tcl  Deliberate test bug, clock AND fed past the latch
# ============================================================================

# This script plants a deliberate test bug. It rewrites the netlist in place,
# so it is run inside a throw-away copy of the project or on a copy of a
# netlist, and the clock-gate glitch test must fail on what it leaves. The
# enable latch of acf_sedff_gated_1 is bypassed: the two NAND devices gated
# by en take net enu instead, the unlatched enable from an added inverter on
# hold. An enable that rises while CLK is high then adds a gclk pulse, and
# one that falls well before CLK does cuts the pulse short. The latch itself
# is left in place and still drives en, enb and the low keeper.
#
# Usage, from the project root: tclsh tests/faults/gate_latch_bypassed.tcl [NETLIST]
# NETLIST defaults to build/extracted/acf_sedff_gated_1.spice and is
# rewritten in place.

source [file join [file dirname [info script]] netlist.tcl]

proc stop {message} {
    puts stderr "gate_latch_bypassed: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set path    [netlist::argument gate_latch_bypassed]
set netlist [netlist::read $path]
set lines   [dict get $netlist lines]
set devices [dict get $netlist devices]
set nets    [dict get $netlist nets]
set names   [dict get $netlist names]

# ----------------------------------------------------------------------------
# NAND devices on en
# ----------------------------------------------------------------------------

lassign [netlist::only $devices pfet en vpwr gclkb $path] up_line up_fields
lassign [netlist::only $devices nfet en gclkb nna $path] down_line down_fields
foreach net {hold vgnd} {
    if {![dict exists $nets $net]} {
        stop "$path has no device on the net $net"
    }
}
if {[dict exists $nets enu]} {
    stop "$path already has a net enu"
}

# ----------------------------------------------------------------------------
# Inverter in the netlist's own form
# ----------------------------------------------------------------------------

set hold   [dict get $nets hold]
set ground [dict get $nets vgnd]
set supply [netlist::terminal $up_fields vpwr]
set inverter [netlist::inverter $names $up_fields $down_fields ENU $hold enu $ground $supply $path]

# ----------------------------------------------------------------------------
# Rewrite
# ----------------------------------------------------------------------------

set lines [netlist::set_gate $lines $up_line enu $path]
set lines [netlist::set_gate $lines $down_line enu $path]
set lines [netlist::insert_after $lines $up_line $inverter]
netlist::write $path $lines

puts "gate_latch_bypassed: $path: [lindex $up_fields 0] and [lindex $down_fields 0] now take enu, inverter [lindex $inverter 0 0] and [lindex $inverter 1 0] added on $hold"
