# ============================================================================
# compare.tcl  acf cells against the kit's flip-flops
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char libread.tcl]
source [file join $root bench values.tcl]

namespace eval compare {
    # Conditions of the energy bench, in ns and pF
    variable slew 0.15
    variable load 0.005

    variable cells {
        acf_sedff_recirc_1
        acf_sedff_gated_1
        sky130_fd_sc_hd__sdfxtp_1
        sky130_fd_sc_hd__edfxtp_1
        sky130_fd_sc_hd__sedfxtp_1
    }
    variable energies {e_high e_low e_low_data}
    variable kit_prefix sky130_fd_sc_hd__
    variable clock CLK

    variable usage "usage: tclsh bench/compare.tcl ?-cells CELL,...? ?-caption TEXT? VALUES_CSV CHART_SVG CORNER=LIBERTY\[,LIBERTY...\]..."
}

# ----------------------------------------------------------------------------
# Numbers and units
# ----------------------------------------------------------------------------

# A decimal number only, since string is double also takes Inf, NaN and hex
proc compare::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what is '$text', which is not a number"
    }
    return [expr {double($text)}]
}

# Scale of a library's units: ps per time_unit, pF per capacitive_load_unit
# and pW per leakage_power_unit
proc compare::units {library} {
    set text [libread::attribute $library time_unit]
    if {![regexp {^([0-9.]+)(ps|ns|us)$} $text -> count unit]} {
        error "the time_unit \"$text\" is not a unit that compare knows"
    }
    set time [expr {[number $count time_unit] * [dict get {ps 1.0 ns 1e3 us 1e6} $unit]}]

    set values [libread::complex $library capacitive_load_unit]
    lassign $values count unit
    set scales {ff 1e-3 pf 1.0}
    if {[llength $values] != 2 || ![dict exists $scales [string tolower $unit]]} {
        error "the capacitive_load_unit \"[join $values {, }]\" is not a unit that compare knows"
    }
    set capacitance [expr {[number $count capacitive_load_unit] * [dict get $scales [string tolower $unit]]}]

    set text [libread::attribute $library leakage_power_unit]
    if {![regexp {^([0-9.]+)(mW|uW|nW|pW)$} $text -> count unit]} {
        error "the leakage_power_unit \"$text\" is not a unit that compare knows"
    }
    set leakage [expr {[number $count leakage_power_unit] * [dict get {mW 1e9 uW 1e6 nW 1e3 pW 1.0} $unit]}]

    return [dict create time $time capacitance $capacitance leakage $leakage]
}

# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

# The energies of one cell at one corner. A cell without DE has no
# e_low_data, which is returned as "".
proc compare::bench_figures {values cell corner enable path} {
    variable energies
    set figures [dict create]
    foreach figure $energies {
        set key ${figure}_$cell,$corner
        set value [expr {[dict exists $values $key] ? [dict get $values $key] : ""}]
        if {$figure eq "e_low_data" && !$enable} {
            if {$value ne ""} {
                error "$path gives ${figure}_$cell at $corner, but $cell has no DE pin"
            }
            dict set figures $figure ""
            continue
        }
        dict set figures $figure [values::figure $values ${figure}_$cell $corner $path]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------

# Timing groups of a pin from CLK of one timing_type. There must be one at
# least.
proc compare::arcs {pin type} {
    variable clock
    set found {}
    foreach timing [libread::groups $pin timing] {
        if {[libread::attribute $timing related_pin ""] eq $clock
            && [libread::attribute $timing timing_type ""] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] == 0} {
        error "[libread::label $pin] has no $type timing group from $clock"
    }
    return $found
}

# ----------------------------------------------------------------------------
# Liberty figures
# ----------------------------------------------------------------------------

# Clock-to-Q, setup and hold in ps, leakage in pW, area in um2, and whether
# the cell has DE
proc compare::cell_figures {library cell units} {
    variable slew
    variable load

    set time [dict get $units time]
    set point_slew [expr {$slew * 1e3 / $time}]
    set point_load [expr {$load / [dict get $units capacitance]}]
    set delay_point [dict create input_net_transition $point_slew total_output_net_capacitance $point_load]
    set check_point [dict create related_pin_transition $point_slew constrained_pin_transition $point_slew]
    set figures [dict create]

    # Clock to Q
    # Q may carry one rising_edge arc from CLK for each when condition, so
    # the slowest edge of the slowest arc is taken.
    set delays {}
    foreach arc [arcs [libread::group $cell pin Q] rising_edge] {
        foreach table {cell_rise cell_fall} {
            lappend delays [libread::lookup $library [libread::group $arc $table] $delay_point]
        }
    }
    dict set figures clock_to_q [expr {[tcl::mathfunc::max {*}$delays] * $time}]

    # Setup and hold
    # Likewise every setup or hold group of D and DE from CLK counts, and
    # the greatest constraint over them is taken.
    set pins [list [libread::group $cell pin D]]
    set enable [expr {[llength [libread::groups $cell pin DE]] > 0}]
    if {$enable} {
        lappend pins [libread::group $cell pin DE]
    }
    foreach {figure type} {setup setup_rising hold hold_rising} {
        set constraints {}
        foreach pin $pins {
            foreach arc [arcs $pin $type] {
                foreach table {rise_constraint fall_constraint} {
                    lappend constraints [libread::lookup $library [libread::group $arc $table] $check_point]
                }
            }
        }
        dict set figures $figure [expr {[tcl::mathfunc::max {*}$constraints] * $time}]
    }

    # Leakage and area
    set leakage [number [libread::attribute $cell cell_leakage_power] "the cell_leakage_power"]
    dict set figures leakage [expr {$leakage * [dict get $units leakage]}]
    dict set figures area [number [libread::attribute $cell area] "the area"]
    dict set figures enable $enable
    return $figures
}

# Figures of the given cells that one library holds. The library must be
# characterised at the corner it is given for.
proc compare::library_figures {library corner cells} {
    set characterised [libread::attribute $library default_operating_conditions]
    if {$characterised ne $corner} {
        error "the library is characterised at $characterised, not at $corner"
    }
    # The slew of 0.15 ns means the same edge only where slews are measured
    # alike.
    foreach {name expected} {
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
    } {
        set value [number [libread::attribute $library $name] "the $name"]
        if {$value != $expected} {
            error "the $name is $value where $expected was expected"
        }
    }

    set units [units $library]
    set found [dict create]
    foreach name $cells {
        if {[llength [libread::groups $library cell $name]] == 0} {
            continue
        }
        set cell [libread::cell $library $name]
        if {[catch {cell_figures $library $cell $units} figures]} {
            error "cell $name: $figures"
        }
        dict set found $name $figures
    }
    return $found
}

# Each cell must be in exactly one Liberty of its corner.
proc compare::corner_figures {corner paths cells} {
    set found [dict create]
    set source [dict create]
    foreach path $paths {
        set library [libread::read_file $path]
        if {[catch {library_figures $library $corner $cells} figures]} {
            error "$path: $figures"
        }
        unset library
        dict for {cell values} $figures {
            if {[dict exists $source $cell]} {
                error "$cell is in both [dict get $source $cell] and $path"
            }
            dict set source $cell $path
            dict set found $cell $values
        }
    }
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "no Liberty given for $corner holds $cell"
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc compare::rounded {value digits} {
    set text [format %.${digits}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# A reStructuredText grid table, the first row being the header
proc compare::grid {rows} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach text $row {
            set width [string length $text]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    set rule "+[join [lmap width $widths {string repeat - [expr {$width + 2}]}] +]+"
    set double "+[join [lmap width $widths {string repeat = [expr {$width + 2}]}] +]+"

    set lines [list $rule]
    set first 1
    foreach row $rows {
        set cells {}
        foreach text $row width $widths {
            lappend cells [format " %-*s " $width $text]
        }
        lappend lines "|[join $cells |]|"
        lappend lines [expr {$first ? $double : $rule}]
        set first 0
    }
    return [join $lines \n]
}

# One table for each corner, each introduced by a sentence
proc compare::report {figures corners cells} {
    variable slew
    variable load

    set header {Cell {e_high (fJ)} {e_low (fJ)} {e_low_data (fJ)} {CLK to Q (ps)} {Setup (ps)} {Hold (ps)} {Leakage (pW)} {Area (um2)}}
    set blocks {}
    foreach corner $corners {
        set rows [list $header]
        foreach cell $cells {
            set cell_figures [dict get $figures $corner $cell]
            set row [list $cell]
            foreach name {e_high e_low e_low_data} {
                set value [dict get $cell_figures $name]
                lappend row [expr {$value eq "" ? "-" : [rounded $value 1]}]
            }
            foreach {name digits} {clock_to_q 0 setup 0 hold 0 leakage 1 area 2} {
                lappend row [rounded [dict get $cell_figures $name] $digits]
            }
            lappend rows $row
        }
        lappend blocks "Figures at $corner, with delays and constraints read at [rounded $slew 2] ns slews and [rounded [expr {$load * 1e3}] 0] fF on Q.\n\n[grid $rows]"
    }
    return [join $blocks \n\n]
}

# ----------------------------------------------------------------------------
# Chart
# ----------------------------------------------------------------------------

proc compare::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot; ' &apos;} $text]
}

# Lines of at most width characters, broken at spaces. A longer word, such
# as a path, is given a line of its own.
proc compare::wrap {text width} {
    set lines {}
    set line ""
    foreach word [split [string trim $text] " "] {
        if {$word eq ""} {
            continue
        }
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# A step of 1, 2, 2.5 or 5 times a power of ten that covers top in no
# more than count steps
proc compare::tick_step {top count} {
    set raw [expr {double($top) / $count}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        if {$factor * $power >= $raw * (1 - 1e-9)} {
            return [expr {$factor * $power}]
        }
    }
}

# Grouped bars of e_low and e_high for each cell, one panel for each
# corner on a common scale
proc compare::chart {figures corners cells caption} {
    variable kit_prefix

    set width 760.0
    set left 72.0
    set right 24.0
    set head 72.0
    set panel 300.0
    set plot 220.0
    set plot_width [expr {$width - $left - $right}]
    set caption_lines [wrap $caption 110]
    set height [expr {$head + [llength $corners] * $panel + 16.0 + 13.0 * max(1, [llength $caption_lines])}]
    set colours {e_low #4c78a8 e_high #f58518}
    set labels {e_low {e_low, enable low and D still} e_high {e_high, enable high and Q toggling}}

    set greatest 0.0
    foreach corner $corners {
        foreach cell $cells {
            foreach figure {e_low e_high} {
                set value [dict get $figures $corner $cell $figure]
                if {$value < 0} {
                    error "$figure of $cell at $corner is $value fJ, and the chart takes no negative energy"
                }
                set greatest [expr {max($greatest, $value)}]
            }
        }
    }
    if {$greatest <= 0} {
        error "every energy is zero, so there is nothing to chart"
    }
    set step [tick_step $greatest 8]
    set top [expr {ceil($greatest / $step - 1e-9) * $step}]

    set out {}
    lappend out {<?xml version="1.0" encoding="UTF-8"?>}
    lappend out [format {<svg xmlns="http://www.w3.org/2000/svg" width="%.0f" height="%.0f" viewBox="0 0 %.0f %.0f" font-family="sans-serif">} \
        $width $height $width $height]
    lappend out {<title>Energy per clock cycle, acf cells and kit flip-flops</title>}
    lappend out "<desc>[escape $caption]</desc>"
    lappend out [format {<rect x="0" y="0" width="%.0f" height="%.0f" fill="white"/>} $width $height]
    lappend out [format {<text x="%.1f" y="24" font-size="15" font-weight="bold">Energy per clock cycle, acf cells and kit flip-flops</text>} $left]

    # Legend
    set x $left
    foreach figure {e_low e_high} {
        lappend out [format {<rect x="%.1f" y="38" width="14" height="14" fill="%s"/>} $x [dict get $colours $figure]]
        lappend out [format {<text x="%.1f" y="50" font-size="12">%s</text>} [expr {$x + 20}] [escape [dict get $labels $figure]]]
        set x [expr {$x + 300}]
    }

    set group [expr {$plot_width / [llength $cells]}]
    set bar [expr {min(36.0, $group * 0.32)}]
    set panel_top $head
    foreach corner $corners {
        set plot_top [expr {$panel_top + 30}]
        set plot_bottom [expr {$plot_top + $plot}]
        lappend out [format {<text x="%.1f" y="%.1f" font-size="13" font-weight="bold">%s</text>} \
            $left [expr {$panel_top + 18}] [escape $corner]]

        # Axis and ticks
        for {set tick 0.0} {$tick <= $top + $step / 2} {set tick [expr {$tick + $step}]} {
            set y [expr {$plot_bottom - $plot * $tick / $top}]
            lappend out [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="#dddddd"/>} \
                $left $y [expr {$width - $right}] $y]
            lappend out [format {<text x="%.1f" y="%.1f" font-size="11" text-anchor="end">%s</text>} \
                [expr {$left - 6}] [expr {$y + 4}] [format %g $tick]]
        }
        lappend out [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="black"/>} \
            $left $plot_top $left $plot_bottom]
        lappend out [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="black"/>} \
            $left $plot_bottom [expr {$width - $right}] $plot_bottom]
        set middle [expr {($plot_top + $plot_bottom) / 2}]
        lappend out [format {<text x="0" y="0" font-size="12" text-anchor="middle" transform="translate(20 %.1f) rotate(-90)">Energy (fJ)</text>} \
            $middle]

        # Bars
        set index 0
        foreach cell $cells {
            set centre [expr {$left + ($index + 0.5) * $group}]
            set x [expr {$centre - $bar - 1}]
            foreach figure {e_low e_high} {
                set value [dict get $figures $corner $cell $figure]
                set length [expr {$plot * $value / $top}]
                set y [expr {$plot_bottom - $length}]
                lappend out [format {<rect class="%s" x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="%s"><title>%s %s %s %s fJ</title></rect>} \
                    $figure $x $y $bar $length [dict get $colours $figure] \
                    [escape $cell] $corner $figure [rounded $value 1]]
                lappend out [format {<text x="%.1f" y="%.1f" font-size="10" text-anchor="middle">%s</text>} \
                    [expr {$x + $bar / 2}] [expr {$y - 3}] [rounded $value 1]]
                set x [expr {$x + $bar + 2}]
            }
            set name [expr {[string match $kit_prefix* $cell] ? [string range $cell [string length $kit_prefix] end] : $cell}]
            lappend out [format {<text x="%.1f" y="%.1f" font-size="11" text-anchor="middle">%s</text>} \
                $centre [expr {$plot_bottom + 16}] [escape $name]]
            incr index
        }
        set panel_top [expr {$panel_top + $panel}]
    }

    set y [expr {$head + [llength $corners] * $panel + 12.0}]
    foreach line $caption_lines {
        lappend out [format {<text x="%.1f" y="%.1f" font-size="10" fill="#555555">%s</text>} $left $y [escape $line]]
        set y [expr {$y + 13.0}]
    }
    lappend out {</svg>}
    return "[join $out \n]\n"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# Returns a dict of the options and arguments, or "" for a call of the
# wrong form
proc compare::options {arguments} {
    variable cells
    set options [dict create cells $cells caption ""]
    while {[string match -* [lindex $arguments 0]]} {
        if {[llength $arguments] < 2} {
            return ""
        }
        lassign $arguments option value
        switch -- $option {
            -cells   { dict set options cells [split $value ,] }
            -caption { dict set options caption $value }
            default  { return "" }
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 3} {
        return ""
    }
    dict set options values [lindex $arguments 0]
    dict set options chart [lindex $arguments 1]
    dict set options corners [lrange $arguments 2 end]
    return $options
}

# CORNER=LIBERTY[,LIBERTY...] words to a dict of corner -> Liberty paths
proc compare::corner_libraries {words} {
    set libraries [dict create]
    foreach word $words {
        if {![regexp {^([^=]*)=(.*)$} $word -> corner paths]} {
            error "'$word' is not of the form CORNER=LIBERTY\[,LIBERTY...\]"
        }
        if {![regexp {^[a-z]{2}_n?[0-9]{3}C_[0-9]v[0-9]{2}$} $corner]} {
            error "'$corner' is not a corner name such as tt_025C_1v80"
        }
        if {[dict exists $libraries $corner]} {
            error "$corner is given twice"
        }
        set paths [split $paths ,]
        if {[llength $paths] == 0 || "" in $paths} {
            error "'$word' names an empty Liberty path"
        }
        dict set libraries $corner $paths
    }
    return $libraries
}

proc compare::main {options} {
    set cells [dict get $options cells]
    if {[llength $cells] == 0 || "" in $cells} {
        error "the cell list '[join $cells ,]' holds an empty name"
    }
    if {[llength [lsort -unique $cells]] != [llength $cells]} {
        error "the cell list '[join $cells ,]' names a cell twice"
    }
    set libraries [corner_libraries [dict get $options corners]]
    set corners [dict keys $libraries]
    set values_path [dict get $options values]
    set values [values::read_file $values_path]

    set figures [dict create]
    dict for {corner paths} $libraries {
        dict for {cell liberty} [corner_figures $corner $paths $cells] {
            set bench [bench_figures $values $cell $corner [dict get $liberty enable] $values_path]
            dict set figures $corner $cell [dict merge $liberty $bench]
        }
    }

    set chart [chart $figures $corners $cells [dict get $options caption]]
    set path [dict get $options chart]
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $chart
    close $channel

    puts [report $figures $corners $cells]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [compare::options $argv]
    if {$options eq ""} {
        puts stderr $compare::usage
        exit 2
    }
    if {[catch {compare::main $options} message]} {
        puts stderr "compare: $message"
        exit 1
    }
    exit 0
}
