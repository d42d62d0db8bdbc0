# ============================================================================
# verilog.tcl  Verilog cell model from the Liberty
# ============================================================================

source [file join [file dirname [file normalize [info script]]] libread.tcl]

namespace eval verilog {
    variable inputs   {D DE SCD SCE}
    variable supplies {VGND VNB VPB VPWR}
    variable slew     0.15
    variable load     0.005
}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

# Linear in one dimension, inside the index range only. The value is
# weighted from both ends, so that a point on an index value returns that
# table value exactly.
proc verilog::interpolate {index values point} {
    set count [llength $index]
    if {$count == 0 || [llength $values] != $count} {
        error "[llength $values] values do not match $count index values"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $index $i] <= [lindex $index $i-1]} {
            error "the index [join $index {, }] does not increase"
        }
    }
    set first [lindex $index 0]
    set last  [lindex $index end]
    if {$point < $first || $point > $last} {
        error "$point lies outside the index range $first to $last"
    }
    if {$count == 1} {
        return [lindex $values 0]
    }

    for {set i 1} {$i < $count - 1} {incr i} {
        if {$point <= [lindex $index $i]} {
            break
        }
    }
    set low  [lindex $index $i-1]
    set high [lindex $index $i]
    set fraction [expr {($point - $low) / double($high - $low)}]
    return [expr {(1.0 - $fraction) * [lindex $values $i-1] + $fraction * [lindex $values $i]}]
}

# table: as libread::table gives it, with point1 on index_1 and point2 on
# index_2.
proc verilog::bilinear {table point1 point2} {
    set column {}
    foreach row [dict get $table values] {
        if {[catch {interpolate [dict get $table index_2] $row $point2} value]} {
            error "index_2: $value"
        }
        lappend column $value
    }
    if {[catch {interpolate [dict get $table index_1] $column $point1} value]} {
        error "index_1: $value"
    }
    return $value
}

proc verilog::worse {rise fall} {
    return [expr {max($rise, $fall)}]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# point: template variable -> value. The axes are taken from the table's
# lu_table_template, so that a table indexed the other way round is still
# read correctly.
proc verilog::lookup {library group point} {
    set name [lindex [libread::arguments $group] 0]
    set template [libread::group $library lu_table_template $name]
    set table [libread::table $group]
    set variables [list [libread::attribute $template variable_1]]
    if {[llength [dict get $table index_2]] > 0} {
        lappend variables [libread::attribute $template variable_2]
    }

    set coordinates {}
    foreach variable $variables {
        if {![dict exists $point $variable]} {
            error "[libread::label $group] is indexed by $variable, which the model does not use"
        }
        lappend coordinates [dict get $point $variable]
    }
    if {[llength $coordinates] == 1} {
        set failed [catch {interpolate [dict get $table index_1] [lindex [dict get $table values] 0] \
                               [lindex $coordinates 0]} value]
    } else {
        set failed [catch {bilinear $table {*}$coordinates} value]
    }
    if {$failed} {
        error "[libread::label $group]: $value"
    }
    return $value
}

# The worse of the rise and fall constraint tables of one timing group.
proc verilog::constraint {library timing point} {
    set rise [lookup $library [libread::group $timing rise_constraint] $point]
    set fall [lookup $library [libread::group $timing fall_constraint] $point]
    return [worse $rise $fall]
}

proc verilog::timing_groups {pin clock type} {
    set found {}
    foreach timing [libread::groups $pin timing] {
        if {[libread::attribute $timing related_pin ""] eq $clock
            && [libread::attribute $timing timing_type ""] eq $type} {
            lappend found $timing
        }
    }
    return $found
}

proc verilog::timing_group {pin clock type} {
    set found [timing_groups $pin $clock $type]
    if {[llength $found] != 1} {
        error "[libread::label $pin] has [llength $found] $type timing groups from $clock, not one"
    }
    return [lindex $found 0]
}

proc verilog::nanoseconds {value} {
    set text [format %.4f $value]
    if {$text eq "-0.0000"} {
        set text 0.0000
    }
    return $text
}

# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

# Liberty next_state to a Verilog expression: the state variable becomes the
# output and ! becomes ~.
proc verilog::expression {next_state state output pins} {
    if {[string trim $next_state] eq ""} {
        error "next_state is empty"
    }
    set words {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\s+|.} $next_state] {
        if {$token eq $state} {
            lappend words $output
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            if {$token ni $pins} {
                error "next_state \"$next_state\" names $token, which is not an input pin"
            }
            lappend words $token
        } elseif {$token eq "!"} {
            lappend words ~
        } elseif {$token in {& | ( )} || [string is space $token]} {
            lappend words $token
        } else {
            error "next_state \"$next_state\" uses '$token', which the model does not translate"
        }
    }
    return [join $words ""]
}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

proc verilog::units {library} {
    set time [libread::attribute $library time_unit]
    if {$time ne "1ns"} {
        error "the time_unit is $time, and the model is written in 1ns"
    }
    lassign [libread::complex $library capacitive_load_unit] scale unit
    if {![string is double -strict $scale] || $scale != 1 || [string tolower $unit] ne "pf"} {
        error "the capacitive_load_unit is $scale $unit, and the load point is in 1 pf"
    }
}

proc verilog::model {library name source} {
    variable inputs
    variable supplies
    variable slew
    variable load

    units $library
    set cell [libread::cell $library $name]

    # Register
    set ff [libread::group $cell ff]
    set state [lindex [libread::arguments $ff] 0]
    set clock [libread::attribute $ff clocked_on]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $clock]} {
        error "[libread::label $ff] is clocked on \"$clock\", which is not a single pin"
    }

    # Pins
    set input_pins {}
    set output_pins {}
    foreach pin [libread::groups $cell pin] {
        set pin_name [lindex [libread::arguments $pin] 0]
        set direction [libread::attribute $pin direction]
        switch -- $direction {
            input   { lappend input_pins $pin_name }
            output  { lappend output_pins $pin_name }
            default { error "[libread::label $pin] has direction $direction" }
        }
    }
    if {$clock ni $input_pins} {
        error "the clock $clock is not an input pin of $name"
    }
    set data {}
    foreach pin $inputs {
        if {$pin in $input_pins} {
            lappend data $pin
        }
    }
    foreach pin $input_pins {
        if {$pin ne $clock && $pin ni $inputs} {
            error "the input pin $pin has no place in the port order $clock $inputs"
        }
    }
    if {[llength $data] == 0} {
        error "$name has no data input"
    }
    if {[llength $output_pins] != 1} {
        error "$name has [llength $output_pins] output pins, not one"
    }
    set output [lindex $output_pins 0]
    set output_group [libread::group $cell pin $output]
    set function [libread::attribute $output_group function]
    if {$function ne $state} {
        error "the function of $output is \"$function\", not the state $state"
    }
    set next [expression [libread::attribute $ff next_state] $state $output [concat $clock $data]]

    # Clock to output
    set arc [timing_group $output_group $clock rising_edge]
    set point [dict create input_net_transition $slew total_output_net_capacitance $load]
    set rise [lookup $library [libread::group $arc cell_rise] $point]
    set fall [lookup $library [libread::group $arc cell_fall] $point]

    # Setup and hold
    set point [dict create related_pin_transition $slew constrained_pin_transition $slew]
    set checks {}
    foreach pin $data {
        set group [libread::group $cell pin $pin]
        set setup [timing_groups $group $clock setup_rising]
        set hold  [timing_groups $group $clock hold_rising]
        if {[llength $setup] == 0 && [llength $hold] == 0} {
            continue
        }
        set setup [timing_group $group $clock setup_rising]
        set hold  [timing_group $group $clock hold_rising]
        lappend checks $pin [constraint $library $setup $point] [constraint $library $hold $point]
    }

    # Pulse width
    set pulse [timing_group [libread::group $cell pin $clock] $clock min_pulse_width]
    set high [lookup $library [libread::group $pulse rise_constraint] $point]
    set low  [lookup $library [libread::group $pulse fall_constraint] $point]

    # Text
    set library_name [lindex [libread::arguments $library] 0]
    set rule "// [string repeat = 76]"
    set lines [list \
        "// Generated by char/verilog.tcl from the Liberty $source; not edited by hand." \
        $rule "// $name.v  Flip-flop model with timing from $library_name" $rule \
        "" "`timescale 1ns / 1ps" "" "module $name ("]
    foreach pin [concat $clock $data] {
        lappend lines "    input  $pin,"
    }
    foreach pin $supplies {
        lappend lines "    inout  $pin,"
    }
    lappend lines "    output reg $output" ");" ""
    lappend lines "    always @(posedge $clock)" "        $output <= $next;" ""
    lappend lines "    specify"
    lappend lines "        (posedge $clock => ($output : [lindex $data 0])) = ([nanoseconds $rise], [nanoseconds $fall]);"
    foreach {pin setup hold} $checks {
        lappend lines "        \$setuphold(posedge $clock, $pin, [nanoseconds $setup], [nanoseconds $hold]);"
    }
    lappend lines "        \$width(posedge $clock, [nanoseconds $high]);"
    lappend lines "        \$width(negedge $clock, [nanoseconds $low]);"
    lappend lines "    endspecify" "" "endmodule"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# A failed run removes any model of an earlier run, so that a stale file is
# never taken for a good one.
proc verilog::main {liberty name output} {
    file delete $output
    set library [libread::read_file $liberty]
    if {[catch {model $library $name [file tail $liberty]} text]} {
        error "$liberty: $text"
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    if {[catch {puts -nonewline $channel $text; close $channel} message]} {
        catch {close $channel}
        file delete $output
        error "$output: $message"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY CELL OUTPUT.v"
        exit 2
    }
    if {[catch {verilog::main {*}$argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
