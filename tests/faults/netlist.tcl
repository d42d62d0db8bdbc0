# ============================================================================
# netlist.tcl  Netlist reading and rewriting for the planted faults
# ============================================================================

# Each fault script defines its own stop, which these procedures call with
# the message of a netlist that the fault cannot be planted in.

namespace eval netlist {}

# The netlist named on the command line, or the sign-off netlist of
# acf_sedff_gated_1
proc netlist::argument {script} {
    if {[llength $::argv] > 1} {
        stop "usage: tclsh tests/faults/$script.tcl \[NETLIST\]"
    }
    set path [expr {[llength $::argv] == 1 ? [lindex $::argv 0] : "build/extracted/acf_sedff_gated_1.spice"}]
    if {![file isfile $path]} {
        stop "the netlist $path does not exist"
    }
    return $path
}

# Returns a dict of lines (the file's), devices ({first fields} for each X or
# M device, its fields taken over any continuation lines), nets (lower case
# to the netlist's own spelling) and names (the devices' names in lower case).
proc netlist::read {path} {
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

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
            dict set nets [string tolower $net] $net
        }
    }
    return [dict create lines $lines devices $devices nets $nets names $names]
}

# The devices of a kind (nfet or pfet) with the gate and the two channel
# terminals given, in lower case, in either order
proc netlist::find {devices kind gate one other} {
    set found {}
    foreach device $devices {
        set fields [lindex $device 1]
        set pair [list [string tolower [lindex $fields 1]] [string tolower [lindex $fields 3]]]
        if {[string match *$kind* [string tolower [lindex $fields 5]]]
                && [string tolower [lindex $fields 2]] eq $gate
                && ($pair eq [list $one $other] || $pair eq [list $other $one])} {
            lappend found $device
        }
    }
    return $found
}

# The one device of a kind with the gate and channel terminals given, as
# {line fields}. Any other count stops the planting.
proc netlist::only {devices kind gate one other path} {
    set found [find $devices $kind $gate $one $other]
    if {[llength $found] != 1} {
        set shown [lmap net [list $gate $one $other] {
            expr {$net in {clk vpwr vgnd} ? [string toupper $net] : $net}
        }]
        lassign $shown gate one other
        stop "$path holds [llength $found] [string index $kind 0]-devices with gate $gate between $one and $other, where exactly one was expected"
    }
    return [lindex $found 0]
}

# The channel terminal of a device that lies on a rail (vpwr or vgnd), in
# the netlist's own spelling
proc netlist::terminal {fields rail} {
    return [lindex $fields [expr {[string equal -nocase [lindex $fields 1] $rail] ? 1 : 3}]]
}

# Returns the two device lines of a minimum inverter from input to output,
# written in the form of the netlist: the instance letter of pfet, the model
# library and size spelling of nfet, and the bodies of both. The devices are
# named after base, with N and P added.
proc netlist::inverter {names pfet nfet base input output ground supply path} {
    set prefix [string index [lindex $pfet 0] 0]
    if {![regexp -nocase {^(.*)nfet_01v8$} [lindex $nfet 5] -> library]} {
        stop "the device [lindex $nfet 0] is a [lindex $nfet 5], not an nfet_01v8"
    }
    set sizes "w=0.42 l=0.15"
    foreach field [lrange $nfet 6 end] {
        if {[string match W=* $field]} {
            set sizes "W=0.42 L=0.15"
        }
    }
    set lines {}
    foreach {suffix model bulk source} [list \
            N ${library}nfet_01v8     [lindex $nfet 4] $ground \
            P ${library}pfet_01v8_hvt [lindex $pfet 4] $supply] {
        set name $prefix$base$suffix
        if {[dict exists $names [string tolower $name]]} {
            stop "$path already has a device $name"
        }
        lappend lines "$name $output $input $source $bulk $model $sizes"
    }
    return $lines
}

# Returns the lines with the gate of the device on line replaced. The gate is
# the third field, so it must be on the device's first line.
proc netlist::set_gate {lines line gate path} {
    set text [lindex $lines $line]
    if {![regsub {^(\s*\S+\s+\S+\s+)\S+} $text "\\1$gate" text]} {
        stop "the gate of the device on line [expr {$line + 1}] of $path is not on its first line"
    }
    lset lines $line $text
    return $lines
}

# Returns the lines with more lines inserted after the device on line and its
# continuation lines
proc netlist::insert_after {lines line added} {
    while {[regexp {^\s*\+} [lindex $lines [expr {$line + 1}]]]} {
        incr line
    }
    return [linsert $lines [expr {$line + 1}] {*}$added]
}

# Writes the lines through a temporary file, so that a failed write leaves
# the netlist as it was.
proc netlist::write {path lines} {
    set temporary $path.planting
    set channel [open $temporary w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}
