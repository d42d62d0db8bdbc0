# ============================================================================
# libread.tcl  Liberty reader into nested Tcl lists
# ============================================================================

# A node is a list {kind name values children line}. kind is group, simple or
# complex. values holds the arguments of a group or complex attribute, or the
# one value of a simple attribute. children holds a group's nodes in file
# order. read_file returns the library group node.

namespace eval libread {
    # One regexp cuts the whole file into tokens. A word may hold a bus
    # range such as din0[31:0], colon included. The last choice takes any
    # other character, so that a stray quote, slash or backslash is seen
    # and refused rather than skipped.
    variable token_pattern [join {
        {\n}
        {\\[ \t\r]*\n}
        {"[^"\\\n]*(?:\\.[^"\\\n]*)*"}
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {/\*}
        {[{}():;,]}
        {(?:[^\s{}():;,"\\/]|/[^\s{}():;,"\\*/]|\[[^]\n"]*\])+}
        {\S}
    } |]
}

proc libread::fail {path line message} {
    return -code error -errorcode [list LIBREAD $path $line] "libread: $path:$line: $message"
}

# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

# Returns {tokens last_line}. tokens is a flat list {type text line ...}
# with type word, string or a punctuation character. Comments and
# continuations are dropped here.
proc libread::tokens {text path} {
    variable token_pattern

    # An if chain, not switch: a switch whose patterns hold a backslash is
    # not compiled, and the loop then ran about eight times slower on the
    # kit's 12 MB Liberty files.
    set tokens {}
    set line 1
    foreach token [regexp -all -inline $token_pattern $text] {
        set first [string index $token 0]
        if {$first eq "\n"} {
            incr line
        } elseif {$first in {\{ \} ( ) : ; ,}} {
            lappend tokens $token $token $line
        } elseif {$first eq "\""} {
            if {$token eq "\""} {
                fail $path $line "a string is not closed on its line"
            }
            set body [string range $token 1 end-1]
            set breaks 0
            if {[string first "\\" $body] >= 0} {
                set breaks [regexp -all {\\\r?\n} $body]
                set body [string map [list "\\\r\n" "" "\\\n" "" "\\\"" "\"" "\\\\" "\\"] $body]
            }
            lappend tokens string $body $line
            incr line $breaks
        } elseif {$first eq "\\"} {
            if {$token eq "\\"} {
                fail $path $line "a backslash is not at the end of its line"
            }
            incr line
        } elseif {$first ne "/"} {
            lappend tokens word $token $line
        } elseif {$token eq "/*"} {
            fail $path $line "a comment is not closed"
        } elseif {$token eq "/"} {
            fail $path $line "a '/' stands alone"
        } elseif {[string range $token 0 1] eq "/*"} {
            incr line [regexp -all {\n} $token]
        } else {
            lappend tokens word $token $line
        }
    }
    return [list $tokens $line]
}

# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

proc libread::show {type text} {
    return [expr {$type eq "string" ? "\"$text\"" : "'$text'"}]
}

proc libread::parse {text path} {
    if {[string trim $text] eq ""} {
        fail $path 1 "the file is empty"
    }
    lassign [tokens $text $path] tokens last_line
    set count [llength $tokens]
    if {$count > 0} {
        set last_line [lindex $tokens end]
    } elseif {[string index $text end] eq "\n"} {
        incr last_line -1
    }

    # Each open group is {name values line} on the stack, and its nodes so
    # far are in children(depth). Depth 0 holds the top-level statements.
    set stack {}
    set children(0) {}
    set index 0
    while {$index < $count} {
        lassign [lrange $tokens $index $index+2] type name line
        incr index 3

        # Group end
        if {$type eq "\}"} {
            set depth [llength $stack]
            if {$depth == 0} {
                fail $path $line "a '\}' closes no group"
            }
            lassign [lindex $stack end] group_name group_values group_line
            set stack [lrange $stack 0 end-1]
            lappend children([expr {$depth - 1}]) \
                [list group $group_name $group_values $children($depth) $group_line]
            unset children($depth)
            continue
        }
        if {$type ne "word"} {
            fail $path $line "expected an attribute or group name, found [show $type $name]"
        }
        lassign [lrange $tokens $index $index+2] type text next_line
        incr index 3

        # Simple attribute
        if {$type eq ":"} {
            lassign [lrange $tokens $index $index+5] value_type value value_line end_type
            incr index 6
            if {$value_type ni {word string}} {
                fail $path $line "attribute '$name' has no value"
            }
            if {$end_type ne ";"} {
                fail $path $value_line "attribute '$name' is not ended by ';'"
            }
            lappend children([llength $stack]) [list simple $name [list $value] {} $line]
            continue
        }
        if {$type ne "("} {
            if {$type eq ""} {
                fail $path $last_line "the file ends after '$name'"
            }
            fail $path $next_line "expected ':' or '(' after '$name', found [show $type $text]"
        }

        # Arguments
        set values {}
        set argument_line $next_line
        while 1 {
            lassign [lrange $tokens $index $index+2] type text argument_line
            incr index 3
            if {$type eq ")" && [llength $values] == 0} {
                break
            }
            if {$type ni {word string}} {
                fail $path [expr {$type eq "" ? $last_line : $argument_line}] \
                    "expected an argument of '$name', found [show $type $text]"
            }
            lappend values $text
            lassign [lrange $tokens $index $index+2] type text argument_line
            incr index 3
            if {$type eq ")"} {
                break
            }
            if {$type ne ","} {
                fail $path [expr {$type eq "" ? $last_line : $argument_line}] \
                    "expected ',' or ')' in the arguments of '$name'"
            }
        }

        # Complex attribute or group start
        lassign [lrange $tokens $index $index+2] type text
        incr index 3
        if {$type eq ";"} {
            lappend children([llength $stack]) [list complex $name $values {} $line]
        } elseif {$type eq "\{"} {
            lappend stack [list $name $values $line]
            set children([llength $stack]) {}
        } else {
            fail $path $argument_line "'$name (...)' is followed by neither ';' nor '\{'"
        }
    }

    if {[llength $stack] > 0} {
        lassign [lindex $stack end] name values line
        fail $path $last_line "the file ends before the $name group opened at line $line is closed"
    }
    set statements $children(0)
    if {[llength $statements] == 0} {
        fail $path $last_line "the file holds no library group"
    }
    set library [lindex $statements 0]
    if {[lindex $library 0] ne "group" || [lindex $library 1] ne "library"} {
        fail $path [lindex $library 4] "the file does not begin with a library group"
    }
    if {[llength $statements] > 1} {
        fail $path [lindex $statements 1 4] "text follows the library group"
    }
    return $library
}

proc libread::read_file {path} {
    if {![file isfile $path]} {
        return -code error -errorcode [list LIBREAD $path 0] "libread: no Liberty file at $path"
    }
    if {[catch {open $path r} channel]} {
        return -code error -errorcode [list LIBREAD $path 0] "libread: cannot read $path: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return [parse $text $path]
}

# ----------------------------------------------------------------------------
# Queries
# ----------------------------------------------------------------------------

# A node as it reads in a message, such as: timing () at line 120
proc libread::label {node} {
    lassign $node kind name values children line
    set words {}
    foreach value $values {
        lappend words "\"$value\""
    }
    return "$name ([join $words {, }]) at line $line"
}

proc libread::arguments {node} {
    return [lindex $node 2]
}

# Child groups of one type, and of one name (first argument) when given.
proc libread::groups {node type args} {
    set found {}
    foreach child [lindex $node 3] {
        lassign $child kind name values
        if {$kind ne "group" || $name ne $type} {
            continue
        }
        if {[llength $args] == 0 || [lindex $values 0] eq [lindex $args 0]} {
            lappend found $child
        }
    }
    return $found
}

proc libread::group {node type args} {
    set found [groups $node $type {*}$args]
    set wanted [expr {[llength $args] > 0 ? "$type (\"[lindex $args 0]\")" : $type}]
    if {[llength $found] == 0} {
        error "[label $node] has no $wanted group"
    }
    if {[llength $found] > 1} {
        error "[label $node] has [llength $found] $wanted groups"
    }
    return [lindex $found 0]
}

proc libread::cell {library name} {
    set found [groups $library cell $name]
    if {[llength $found] == 0} {
        error "library \"[lindex $library 2 0]\" has no cell \"$name\""
    }
    if {[llength $found] > 1} {
        error "library \"[lindex $library 2 0]\" holds cell \"$name\" [llength $found] times"
    }
    return [lindex $found 0]
}

# Value of a simple attribute. A default, when given, stands in for a
# missing attribute.
proc libread::attribute {node name args} {
    lassign [single $node simple $name $args] present values
    if {$present} {
        return [lindex $values 0]
    }
    return $values
}

# Arguments of a complex attribute that appears at most once. A default,
# when given, stands in for a missing attribute.
proc libread::complex {node name args} {
    return [lindex [single $node complex $name $args] 1]
}

# Returns {1 values} for a child of one kind that appears once, {0 default}
# where it is missing and a default is given, and an error otherwise.
proc libread::single {node kind name defaults} {
    set found {}
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq $kind && [lindex $child 1] eq $name} {
            lappend found [lindex $child 2]
        }
    }
    if {[llength $found] == 1} {
        return [list 1 [lindex $found 0]]
    }
    if {[llength $found] > 1} {
        error "[label $node] gives $name [llength $found] times"
    }
    if {[llength $defaults] > 0} {
        return [list 0 [lindex $defaults 0]]
    }
    error "[label $node] has no $name attribute"
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc libread::numbers {node text} {
    set numbers {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {
            error "[label $node] holds '$word', which is not a number"
        }
        lappend numbers $word
    }
    return $numbers
}

# A table group as a dict of index_1, index_2 and values (a list of rows).
# A two-dimensional table has one row for each index_1 value. A
# one-dimensional table has an empty index_2 and a single row.
proc libread::table {node} {
    set index1 [numbers $node [lindex [complex $node index_1] 0]]
    set index2 [numbers $node [lindex [complex $node index_2 {}] 0]]
    if {[llength $index1] == 0} {
        error "[label $node] has an empty index_1"
    }
    set rows {}
    foreach text [complex $node values] {
        lappend rows [numbers $node $text]
    }

    # Shape
    if {[llength $index2] == 0} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $index1]} {
            error "[label $node] does not hold one row of [llength $index1] values"
        }
    } else {
        if {[llength $rows] != [llength $index1]} {
            error "[label $node] has [llength $rows] rows for [llength $index1] index_1 values"
        }
        foreach row $rows {
            if {[llength $row] != [llength $index2]} {
                error "[label $node] has a row of [llength $row] values for [llength $index2] index_2 values"
            }
        }
    }
    return [dict create index_1 $index1 index_2 $index2 values $rows]
}

# Position of a value on a sorted index, as {low high fraction}. A value
# outside the index's range is an error, because a table is never
# extrapolated.
proc libread::bracket {index value what} {
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$value < $first - 1e-12 || $value > $last + 1e-12} {
        error "$what $value lies outside the table's range $first to $last"
    }
    if {[llength $index] == 1} {
        return [list 0 0 0.0]
    }
    set i 0
    while {$i < [llength $index] - 2 && $value > [lindex $index $i+1]} {
        incr i
    }
    set low [lindex $index $i]
    set high [lindex $index $i+1]
    return [list $i [expr {$i + 1}] [expr {($value - $low) / ($high - $low)}]]
}

# Linear value of a table from libread::table at index_1 = first and, for
# a two-dimensional table, index_2 = second
proc libread::interpolate {table first {second ""}} {
    set rows [dict get $table values]
    lassign [bracket [dict get $table index_1] $first "index_1"] i1 i2 f
    if {[llength [dict get $table index_2]] == 0} {
        set row [lindex $rows 0]
        return [expr {(1 - $f) * [lindex $row $i1] + $f * [lindex $row $i2]}]
    }
    if {$second eq ""} {
        error "a two-dimensional table needs a value for index_2"
    }
    lassign [bracket [dict get $table index_2] $second "index_2"] j1 j2 g
    set low  [expr {(1 - $g) * [lindex $rows $i1 $j1] + $g * [lindex $rows $i1 $j2]}]
    set high [expr {(1 - $g) * [lindex $rows $i2 $j1] + $g * [lindex $rows $i2 $j2]}]
    return [expr {(1 - $f) * $low + $f * $high}]
}

# Value of a table at a point given as template variable -> value, in the
# library's units. The axes are taken from the template that the table
# names (power_lut_template for rise_power and fall_power, lu_table_template
# otherwise), because a library may index a table either way round.
proc libread::lookup {library group point} {
    set name [lindex [arguments $group] 0]
    set kind [expr {[lindex $group 1] in {rise_power fall_power} ? "power_lut_template" : "lu_table_template"}]
    set template [group $library $kind $name]
    set table [table $group]

    set variables [list [attribute $template variable_1]]
    set second [attribute $template variable_2 ""]
    if {$second ne ""} {
        lappend variables $second
    }
    set dimensions [expr {[llength [dict get $table index_2]] > 0 ? 2 : 1}]
    if {[llength $variables] != $dimensions} {
        error "[label $group] has $dimensions indices, where its template $name names [llength $variables] variables"
    }

    set coordinates {}
    foreach variable $variables index [lrange {index_1 index_2} 0 $dimensions-1] {
        if {![dict exists $point $variable]} {
            error "[label $group] is indexed by $variable, which the lookup is not given"
        }
        set value [dict get $point $variable]
        if {[catch {bracket [dict get $table $index] $value $variable} message]} {
            error "[label $group]: $message"
        }
        lappend coordinates $value
    }
    return [interpolate $table {*}$coordinates]
}
