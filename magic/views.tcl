# ============================================================================
# views.tcl  GDS, LEF and SPICE views of one drawn cell
# ============================================================================

# ----------------------------------------------------------------------------
# Messages and checks
# ----------------------------------------------------------------------------

set cell ""

proc fail {message} {
    global cell
    if {$cell eq ""} {
        puts stderr "views.tcl: $message"
    } else {
        puts stderr "views.tcl: $cell: $message"
    }
    exit 1
}

proc setting {name {default ""}} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    if {$default eq ""} {
        fail "$name is not set"
    }
    return $default
}

proc is_integer {word} {
    return [string is entier -strict $word]
}

proc integers {words} {
    foreach word $words {
        if {![is_integer $word]} {
            return 0
        }
    }
    return 1
}

proc known_layer {name} {
    if {$name eq "space"} {
        return 1
    }
    return [expr {[tech layers $name] ne ""}]
}

# Magic reports a malformed .mag on the console and carries on with an empty
# or partial cell, so the file is read here first and refused on any line
# that Magic would skip.
proc check_mag {path} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    if {[lindex $lines 0] ne "magic"} {
        fail "$path is not a Magic layout (the first line is not \"magic\")"
    }
    if {[lindex $lines 1] ne "tech [tech name]"} {
        fail "$path: line 2 must be \"tech [tech name]\", found \"[lindex $lines 1]\""
    }
    if {[lindex $lines end] ne "<< end >>"} {
        fail "$path is truncated (no \"<< end >>\" line)"
    }

    set sections {labels properties checkpaint error_p error_s error_ps end}
    set subcell  {use array timestamp transform box parameters}
    set section ""
    set number 0
    foreach line $lines {
        incr number
        if {$number <= 2 || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$name ni $sections && ![known_layer $name]} {
                fail "$path: line $number: unknown layer \"$name\""
            }
            set section $name
            continue
        }
        if {[catch {llength $line}]} {
            fail "$path: line $number cannot be read: $line"
        }
        set keyword [lindex $line 0]
        set words   [lrange $line 1 end]

        if {$keyword in $subcell || $keyword eq "magscale"} {
            continue
        }
        switch -- $section {
            "" {
                fail "$path: line $number lies outside any section: $line"
            }
            labels {
                switch -- $keyword {
                    rlabel - flabel - label {
                        set layer [lindex $words 0]
                        set place [lrange $words 1 end]
                        if {[lindex $place 0] eq "s"} {
                            set place [lrange $place 1 end]
                        }
                        if {![known_layer $layer] || ![integers [lrange $place 0 3]]
                                || [llength $place] < 6} {
                            fail "$path: line $number: bad label: $line"
                        }
                    }
                    port {
                        if {![is_integer [lindex $words 0]]} {
                            fail "$path: line $number: bad port: $line"
                        }
                    }
                    default {
                        fail "$path: line $number: unexpected in labels: $line"
                    }
                }
            }
            properties {
                if {$keyword ni {string integer double dimension} || [llength $words] < 1} {
                    fail "$path: line $number: bad property: $line"
                }
            }
            end {
                fail "$path: line $number follows \"<< end >>\""
            }
            default {
                set good 0
                if {$keyword eq "rect"} {
                    set good [expr {[llength $words] == 4 && [integers $words]}]
                } elseif {$keyword eq "tri"} {
                    set good [expr {[llength $words] >= 5 && [integers [lrange $words 0 3]]}]
                }
                if {!$good} {
                    fail "$path: line $number: bad shape in $section: $line"
                }
            }
        }
    }
}

proc check_output {path pattern} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$path was not written"
    }
    if {$pattern ne ""} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line -- $pattern $text]} {
            fail "$path was written without the cell"
        }
    }
}

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

# Magic writes no cut layers into the LEF, so a block router that reaches a
# li1 pin through its own mcon cannot see the cell's mcons and may drop one
# too close. Every mcon of the .mag is added to the LEF as an obstruction.
proc mcon_obstructions {mag lef} {
    set channel [open $mag r]
    set inside 0
    set rectangles {}
    while {[gets $channel line] >= 0} {
        if {[string match "<< *" $line]} {
            set inside [expr {$line eq "<< viali >>"}]
        } elseif {$inside} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                close $channel
                file delete $lef
                fail "$mag: unreadable mcon line '$line'"
            }
            lappend rectangles [format "        RECT %.3f %.3f %.3f %.3f ;" \
                [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $channel
    if {[llength $rectangles] == 0} {
        file delete $lef
        fail "$mag has no mcon"
    }

    set channel [open $lef r]
    set text [read $channel]
    close $channel
    set layer "      LAYER mcon ;\n[join $rectangles \n]\n"
    if {[regexp -indices -lineanchor {^  OBS\n} $text where]} {
        set at [expr {[lindex $where 1] + 1}]
        set text "[string range $text 0 [expr {$at - 1}]]$layer[string range $text $at end]"
    } elseif {[regexp -indices -lineanchor {^END [^\n]+\n(?=\s*END LIBRARY)} $text where]} {
        set at [lindex $where 0]
        set text "[string range $text 0 [expr {$at - 1}]]  OBS\n${layer}  END\n[string range $text $at end]"
    } else {
        file delete $lef
        fail "$lef has neither an OBS section nor a macro end"
    }
    set channel [open $lef w]
    puts -nonewline $channel $text
    close $channel
}

proc views {} {
    global cell

    set cell  [setting ACF_CELL]
    set mag   [setting ACF_MAG]
    set build [file normalize [setting ACF_BUILD build]]
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        fail "cell names hold only letters, digits and underscores"
    }

    set gds   $build/gds/$cell.gds
    set lef   $build/lef/$cell.lef
    set spice $build/magic/$cell.spice
    set ext   $build/magic/ext/$cell
    foreach path [list $gds $lef $spice $ext] {
        file delete -force $path
    }

    if {![file exists $mag]} {
        fail "layout $mag does not exist"
    }
    if {![file isfile $mag] || ![file readable $mag]} {
        fail "layout $mag cannot be read"
    }
    if {[file rootname [file tail $mag]] ne $cell} {
        fail "layout $mag does not hold a cell of this name"
    }
    if {[tech name] ne "sky130A"} {
        fail "technology is [tech name], not sky130A"
    }
    check_mag $mag

    foreach folder [list [file dirname $gds] [file dirname $lef] $ext] {
        file mkdir $folder
    }

    # load
    load [file normalize $mag]
    if {[cellname list self] ne $cell} {
        fail "Magic did not load $mag"
    }
    foreach name {FIXED_BBOX LEFclass LEFsite LEFsymmetry} {
        if {[catch {property $name} value] || $value eq ""} {
            fail "$mag has no $name property"
        }
    }
    if {![integers [property FIXED_BBOX]] || [llength [property FIXED_BBOX]] != 4} {
        fail "$mag has a malformed FIXED_BBOX: [property FIXED_BBOX]"
    }
    select top cell

    # gds
    gds write $gds
    check_output $gds ""

    # Magic writes the LEF into the working folder when it cannot open the
    # path given, so such a stray copy is removed before the run fails.
    set stray [file join [pwd] $cell.lef]
    set stray_before [file exists $stray]
    lef write $lef
    if {!$stray_before && [file exists $stray] && [file normalize $stray] ne $lef} {
        file delete $stray
        fail "Magic could not open $lef"
    }
    check_output $lef "^MACRO $cell\$"
    mcon_obstructions $mag $lef

    # Extraction files go to the build folder, never beside the source.
    extract path $ext
    extract all
    check_output $ext/$cell.ext ""
    ext2spice lvs
    ext2spice -p $ext -o $spice
    check_output $spice "^\\.subckt ${cell}( |\$)"
}

if {[catch views message]} {
    fail $message
}
exit 0
