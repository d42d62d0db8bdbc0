# ============================================================================
# cells.tcl  Cell functions, states and corners for the characteriser
# ============================================================================

namespace eval cells {}

# ----------------------------------------------------------------------------
# Families
# ----------------------------------------------------------------------------

# Each family gives the pins in port order, the Liberty next state, the
# states in which the clock and every data pin are measured, and the nodes
# that hold the stored bit (for the leakage operating points). A cell with
# an enable also has D measured while the enable is off, because a gated
# cell's master follows D while its clock is gated.
#
# A state value is 0, 1, Q or !Q, where Q is the stored bit before the edge.

proc cells::family {cell} {
    if {[regexp {^acf_(sedff)_(?:recirc|merged|gated)_([12])$} $cell -> family drive]
        || [regexp {^acf_(dff|edff)_([12])$} $cell -> family drive]} {
        return [list $family $drive]
    }
    error "no family is known for the cell '$cell'"
}

proc cells::describe {cell} {
    lassign [family $cell] family drive

    set loads {0.0005 0.0013 0.0035 0.0093 0.0245 0.0647}
    if {$drive == 2} {
        set doubled {}
        foreach load $loads {
            lappend doubled [expr {2 * $load}]
        }
        set loads $doubled
    }

    switch -- $family {
        sedff {
            set description [dict create \
                inputs     {CLK D DE SCD SCE} \
                next_state "(D&DE&!SCE) | (IQ&!DE&!SCE) | (SCD&SCE)" \
                expression {$SCE ? $SCD : ($DE ? $D : $Q)} \
                data_path  {DE 1 SCE 0 SCD 0} \
                select_pins {DE SCE} \
                clock_states {
                    {!DE&!SCE {DE 0 SCE 0 D !Q SCD !Q}}
                    {DE&!SCE  {DE 1 SCE 0 D Q SCD !Q}}
                    {SCE      {DE 0 SCE 1 D !Q SCD Q}}
                } \
                pin_states {
                    D   {!SCE&DE     {DE 1 SCE 0 SCD 0}}
                    DE  {!SCE&D&!Q   {SCE 0 D 1 SCD 0}}
                    SCD {SCE         {DE 0 SCE 1 D 0}}
                    SCE {!DE&SCD&!Q  {DE 0 D 0 SCD 1}}
                } \
                idle_states {
                    D   {!SCE&!DE    {DE 0 SCE 0 SCD 0}}
                } \
                test_cell {
                    next_state "(D&DE) | (IQ&!DE)"
                    scan_in    SCD
                    scan_enable SCE
                }]
        }
        edff {
            set description [dict create \
                inputs     {CLK D DE} \
                next_state "(D&DE) | (IQ&!DE)" \
                expression {$DE ? $D : $Q} \
                data_path  {DE 1} \
                select_pins {DE} \
                clock_states {
                    {!DE {DE 0 D !Q}}
                    {DE  {DE 1 D Q}}
                } \
                pin_states {
                    D   {DE    {DE 1}}
                    DE  {D&!Q  {D 1}}
                } \
                idle_states {
                    D   {!DE   {DE 0}}
                } \
                test_cell {}]
        }
        dff {
            set description [dict create \
                inputs     {CLK D} \
                next_state "D" \
                expression {$D} \
                data_path  {} \
                select_pins {} \
                clock_states {
                    {"" {D Q}}
                } \
                pin_states {
                    D   {"" {}}
                } \
                idle_states {} \
                test_cell {}]
        }
    }

    # The recirculating and merged cores share node names. The stored bit
    # sits in the slave (s0 follows Q) and, while CLK is high, in the master.
    dict set description state_nodes {m0 Q m1 !Q s0 Q s1 !Q}

    # The enable latch of a gated cell holds its node through clocked keepers
    # only, so an operating point with CLK high can settle en halfway. en is
    # set to the enable of the state, as if the inputs had stood since the
    # rising edge.
    dict set description enable_nodes [expr {[string match *_gated_* $cell] ? {en E enb !E} : {}}]
    dict set description enable_expression {$DE || $SCE}
    dict set description core_expression {$SCE ? $SCD : $D}

    dict set description cell    $cell
    dict set description family  $family
    dict set description drive   $drive
    dict set description loads   $loads
    dict set description clock   CLK
    dict set description output  Q
    dict set description ports   [concat [dict get $description inputs] {VGND VNB VPB VPWR Q}]
    return $description
}

# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

# values: pin -> 0 or 1, with Q the stored bit. Returns the next state.
proc cells::next_state {description values} {
    dict for {name value} $values {
        set $name $value
    }
    foreach pin [dict get $description inputs] {
        if {![info exists $pin] && $pin ne "CLK"} {
            error "next_state: no value for $pin"
        }
    }
    return [expr [dict get $description expression] ? 1 : 0]
}

# values: pin -> 0 or 1. Returns the level of a gated cell's latched enable,
# and 0 for a cell without an enable latch.
proc cells::enable {description values} {
    if {[dict size [dict get $description enable_nodes]] == 0} {
        return 0
    }
    dict for {name value} $values {
        set $name $value
    }
    return [expr [dict get $description enable_expression] ? 1 : 0]
}

# Turns a state (values 0, 1, Q, !Q) into levels for a stored bit.
proc cells::resolve {state stored} {
    set levels [dict create]
    dict for {pin value} $state {
        switch -- $value {
            0 - 1   {dict set levels $pin $value}
            Q       {dict set levels $pin $stored}
            !Q      {dict set levels $pin [expr {!$stored}]}
            default {error "unknown state value '$value' for $pin"}
        }
    }
    return $levels
}

# ----------------------------------------------------------------------------
# Sensitised states for constraints
# ----------------------------------------------------------------------------

# Every assignment of 0 and 1 to the pins, as dicts, counting up in binary
# with the first pin most significant
proc cells::levels {pins} {
    set count [llength $pins]
    set all {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict set levels [lindex $pins $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend all $levels
    }
    return $all
}

# The bits that a cell can store when a pin changes about the edge, with the
# other pins at values (Q the stored bit). Each stage that reads the pin
# may see either of its levels. In a gated cell the clock gate and the scan
# mux read SCE apart, so a late SCE can open the gate while the mux already
# passes D, a bit that neither level of SCE selects.
proc cells::outcomes {description values pin levels} {
    set bits {}
    if {[dict size [dict get $description enable_nodes]] == 0} {
        foreach level $levels {
            lappend bits [next_state $description [dict merge $values [dict create $pin $level]]]
        }
        return [lsort -unique $bits]
    }
    foreach gate_level $levels {
        foreach data_level $levels {
            set open [enable $description [dict merge $values [dict create $pin $gate_level]]]
            if {$open} {
                lappend bits [core_input $description [dict merge $values [dict create $pin $data_level]]]
            } else {
                lappend bits [dict get $values Q]
            }
        }
    }
    return [lsort -unique $bits]
}

# values: pin -> 0 or 1. Returns the bit that a gated cell's core takes
# when its clock runs.
proc cells::core_input {description values} {
    dict for {name value} $values {
        set $name $value
    }
    return [expr [dict get $description core_expression] ? 1 : 0]
}

# For a pin, an edge (rise or fall) and a kind (setup or hold), returns the
# cases in which a change of the pin too near the edge can store a wrong
# bit: {level stored sides expected toggles window}, level the right bit and
# sides every state of the other pins that gives the case, because pins that
# the function ignores still move charge in the cell and can lengthen the
# limit. A data pin keeps one case for each level, the one in which Q
# toggles where there is one, because its clock-to-Q push-out can be
# searched. A select pin keeps every case, Q holding or toggling, because
# the state in which it stores a wrong bit soonest can be either.
#
# window is 1 where the pin's other level stores the right bit as well, so
# that only the stages' disagreement stores a wrong one. Such a case fails
# in a window of offsets and passes on both sides of it: a setup offset
# below the window passes because the cell captures the old level.
proc cells::constraint_cases {description pin edge kind} {
    set others {}
    foreach name [dict get $description inputs] {
        if {$name ne "CLK" && $name ne $pin} {
            lappend others $name
        }
    }
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set after  [expr {!$before}]
    set captured [expr {$kind eq "setup" ? $after : $before}]
    set missed   [expr {!$captured}]

    set found [dict create]
    foreach level {0 1} {
        foreach stored [list [expr {!$level}] $level] {
            foreach side [levels $others] {
                set values [dict merge $side [dict create Q $stored]]
                set right [next_state $description [dict merge $values [dict create $pin $captured]]]
                if {$right != $level} {
                    continue
                }
                if {[outcomes $description $values $pin [list $captured $missed]] eq $right} {
                    continue
                }
                set wrong [next_state $description [dict merge $values [dict create $pin $missed]]]
                dict lappend found [list $level $stored [expr {$wrong == $right}]] $side
            }
        }
    }

    set cases {}
    set select [expr {$pin in [dict get $description select_pins]}]
    foreach level {0 1} {
        set keys {}
        foreach stored [list [expr {!$level}] $level] {
            foreach window {0 1} {
                if {[dict exists $found [list $level $stored $window]]} {
                    lappend keys [list $level $stored $window]
                }
            }
        }
        if {!$select} {
            set keys [lrange $keys 0 0]
        }
        foreach key $keys {
            lassign $key level stored window
            lappend cases [list $level $stored [dict get $found $key] $level [expr {$stored != $level}] $window]
        }
    }
    return $cases
}

# For a CLK pulse level (high or low), returns the states in which a pulse
# must store a new bit: {stored side enable}, side every state of the data
# pins in which Q toggles, for each stored bit. enable is the level that a
# gated cell's enable latch holds through the high phase at the start of
# the run. Before a low pulse it may be either: held open, as in a counter
# bit that counts, the master is shut while D moves, and the low phase must
# open it and let it take D; held shut, the master follows D all along.
proc cells::pulse_cases {description level} {
    set pins {}
    foreach name [dict get $description inputs] {
        if {$name ne "CLK"} {
            lappend pins $name
        }
    }
    set gated [expr {[dict size [dict get $description enable_nodes]] > 0}]
    set cases {}
    foreach stored {0 1} {
        foreach side [levels $pins] {
            if {[next_state $description [dict merge $side [dict create Q $stored]]] == $stored} {
                continue
            }
            set enables [list [enable $description $side]]
            if {$gated && $level eq "low"} {
                set enables {1 0}
            }
            foreach enable $enables {
                lappend cases [list $stored $side $enable]
            }
        }
    }

    # The data path's own states lead
    set first {}
    set rest {}
    foreach case $cases {
        set side [lindex $case 1]
        set on_path [expr {[dict get $side D] != [lindex $case 0]}]
        dict for {pin level} [dict get $description data_path] {
            if {[dict get $side $pin] != $level} {
                set on_path 0
            }
        }
        if {$on_path} {
            lappend first $case
        } else {
            lappend rest $case
        }
    }
    return [concat $first $rest]
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# A corner is named as the kit's Liberty files end: tt_025C_1v80.
proc cells::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n[0-9]{2}|[0-9]{3})C_([0-9])v([0-9]{2})$} $name -> \
            process degrees volts hundredths]} {
        error "'$name' is not a corner name such as tt_025C_1v80"
    }
    set temp [expr {[string index $degrees 0] eq "n" ? -[scan [string range $degrees 1 end] %d] : [scan $degrees %d]}]
    set vdd  [expr {$volts + [scan $hundredths %d] / 100.0}]
    return [dict create name $name process $process temp $temp vdd $vdd]
}
