# ============================================================================
# values.tcl  Reader of the energy figures that signoff prints
# ============================================================================

namespace eval values {}

# Reads the values.csv that signoff leaves for its spec check. Returns a
# dict of ROW,CORNER -> value in fJ, with "" where a row has no figure (a
# cell not drawn yet). Every figure must be a number in fJ from the
# extracted netlists.
proc values::read_file {path} {
    if {![file isfile $path]} {
        error "the bench figures $path do not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright [string map {\r ""} $text] \n] \n]
    if {[string trim [lindex $lines 0]] eq ""} {
        error "$path is empty"
    }

    set header [split [lindex $lines 0] ,]
    foreach column {row where value unit netlist} {
        set position [lsearch -exact $header $column]
        if {$position < 0} {
            error "$path has no column $column in its header '[lindex $lines 0]'"
        }
        set at($column) $position
    }

    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number has [llength $fields] fields where the header has [llength $header]"
        }
        set row     [lindex $fields $at(row)]
        set where   [lindex $fields $at(where)]
        set value   [lindex $fields $at(value)]
        set unit    [lindex $fields $at(unit)]
        set netlist [lindex $fields $at(netlist)]
        if {[dict exists $values $row,$where]} {
            error "$path gives $row at $where twice"
        }
        if {$value ne ""} {
            # string is double takes NaN and Inf
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path line $number gives '$value' for $row, which is not a number"
            }
            if {$unit ne "fJ"} {
                error "$path line $number gives $row in '$unit' where fJ was expected"
            }
            if {$netlist ne "layout"} {
                error "$path line $number gives $row on the $netlist netlist where the extracted one was expected"
            }
        }
        dict set values $row,$where $value
    }
    return $values
}

# One figure, which must be there
proc values::figure {values row corner path} {
    if {![dict exists $values $row,$corner] || [dict get $values $row,$corner] eq ""} {
        error "$path holds no $row at $corner"
    }
    return [dict get $values $row,$corner]
}
