# ============================================================================
# verilog.test  Liberty reader and Verilog models from the Liberty
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases verilog]
set scratch [file join $root build tests verilog]
set command [file join $root char verilog.tcl]

file delete -force $scratch
file mkdir $scratch

source [file join $root char verilog.tcl]
source [file join $root char cells.tcl]
source [file join $root char liberty.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs verilog.tcl into its own scratch folder. Returns the exit status,
# everything it printed and the path of the model.
proc generate {liberty cell name} {
    global command scratch
    set output [file join $scratch $name $cell.v]
    set pipe [open |[list [info nameofexecutable] $command $liberty $cell $output 2>@1] r]
    set printed [string trim [read $pipe]]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $printed $output]
}

# Exit status, whether the message holds the words, and whether a model
# was left behind.
proc refused {liberty cell name words} {
    lassign [generate $liberty $cell $name] status printed output
    list $status [string match "verilog: *$words*" $printed] [file exists $output]
}

proc lines_matching {path pattern} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[string match $pattern [string trim $line]]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ports {path} {
    regexp {module \S+ \(([^;]*)\);} [read_text $path] -> text
    set names {}
    foreach line [split [string trim $text] \n] {
        lappend names [string trim [lindex $line end] ,]
    }
    return $names
}

set good [file join $cases good.lib]
set library [libread::read_file $good]
set probe [libread::cell $library acf_sedff_probe_1]
set point [dict create related_pin_transition 0.15 constrained_pin_transition 0.15]

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

test verilog-read-library {the library group and its attributes are read} -body {
    list [lrange $library 0 2] [libread::attribute $library time_unit] \
        [libread::complex $library capacitive_load_unit]
} -result {{group library acf__probe} 1ns {1.000000 pf}}

test verilog-read-order {groups keep their file order and lines} -body {
    set names {}
    foreach pin [libread::groups $probe pin] {
        lappend names [libread::label $pin]
    }
    set names
} -result {{pin ("SCE") at line 33} {pin ("Q") at line 37} {pin ("D") at line 60} {pin ("CLK") at line 91} {pin ("SCD") at line 107} {pin ("DE") at line 110}}

test verilog-read-continued {a table continued over three lines is read whole} -body {
    set timing [lindex [libread::groups [libread::group $probe pin Q] timing] 0]
    libread::table [libread::group $timing cell_rise]
} -result {index_1 {0.01 0.1 0.2} index_2 {0.001 0.003 0.013} values {{0.11 0.12 0.15} {0.20 0.22 0.30} {0.30 0.34 0.50}}}

test verilog-read-missing-attribute {a missing attribute is named with its group} -body {
    libread::attribute [libread::group $probe pin SCD] function
} -returnCodes error -result {pin ("SCD") at line 107 has no function attribute}

test verilog-read-kit {the kit's Liberty for the same corner is read} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set cell [libread::cell [libread::read_file $path] sky130_fd_sc_hd__sdfxtp_1]
    set pins {}
    foreach pin [libread::groups $cell pin] {
        lappend pins [lindex [libread::arguments $pin] 0]
    }
    list $pins [libread::attribute [libread::group $cell ff] next_state]
} -result {{CLK D Q SCD SCE} {(D&!SCE) | (SCD&SCE)}}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

set rise_table [libread::table [libread::group [lindex [libread::groups [libread::group $probe pin Q] timing] 0] cell_rise]]

test verilog-interpolate-on-index {a point on an index value gives that value} -body {
    list [verilog::interpolate {0.01 0.1 0.2} {0.11 0.20 0.30} 0.01] \
        [verilog::interpolate {0.01 0.1 0.2} {0.11 0.20 0.30} 0.1] \
        [verilog::interpolate {0.01 0.1 0.2} {0.11 0.20 0.30} 0.2] \
        [verilog::bilinear $rise_table 0.1 0.003]
} -result {0.11 0.2 0.3 0.22}

test verilog-interpolate-between {a point between index values is linear} -body {
    verilog::nanoseconds [verilog::interpolate {0.003 0.013} {0.22 0.30} 0.005]
} -result 0.2360

test verilog-interpolate-past-last {a point just past the last index value fails} -body {
    verilog::interpolate {0.01 0.1 0.2} {0.11 0.20 0.30} 0.2001
} -returnCodes error -result {0.2001 lies outside the index range 0.01 to 0.2}

test verilog-bilinear-past-last {a load just past the last index_2 value fails} -body {
    verilog::bilinear $rise_table 0.15 0.0131
} -returnCodes error -result {index_2: 0.0131 lies outside the index range 0.001 to 0.013}

test verilog-bilinear-hand {the delay table at 0.15 ns and 0.005 pF} -body {
    verilog::nanoseconds [verilog::bilinear $rise_table 0.15 0.005]
} -result 0.3040

# ----------------------------------------------------------------------------
# Worse of rise and fall
# ----------------------------------------------------------------------------

test verilog-worse-rise {the rise value is taken when it is greater} -body {
    verilog::worse 0.15 0.105
} -result 0.15

test verilog-worse-fall {the fall value is taken when it is greater} -body {
    verilog::worse 0.155 0.25
} -result 0.25

proc probe_constraint {pin type} {
    global library probe point
    set timing [verilog::timing_group [libread::group $probe pin $pin] CLK $type]
    verilog::nanoseconds [verilog::constraint $library $timing $point]
}

test verilog-setup-rise-greater {setup of D takes its rise table} -body {
    probe_constraint D setup_rising
} -result 0.1500

test verilog-setup-fall-greater {setup of DE takes its fall table} -body {
    probe_constraint DE setup_rising
} -result 0.2500

test verilog-hold-fall-greater {hold of D takes its fall table} -body {
    probe_constraint D hold_rising
} -result 0.0400

test verilog-hold-rise-greater {hold of DE takes its rise table} -body {
    probe_constraint DE hold_rising
} -result 0.0600

# ----------------------------------------------------------------------------
# Model of the probe cell
# ----------------------------------------------------------------------------

lassign [generate $good acf_sedff_probe_1 good] good_status good_printed good_model

test verilog-good-run {the probe cell gives a model} -body {
    list $good_status $good_printed [file isfile $good_model]
} -result {0 {} 1}

test verilog-good-banner {the model opens with the generated line and the banner} -body {
    lrange [split [read_text $good_model] \n] 0 3
} -result {{// Generated by char/verilog.tcl from the Liberty good.lib; not edited by hand.} {// ============================================================================} {// acf_sedff_probe_1.v  Flip-flop model with timing from acf__probe} {// ============================================================================}}

test verilog-good-ports {the ports are in the cell's port order} -body {
    ports $good_model
} -result {CLK D DE SCD SCE VGND VNB VPB VPWR Q}

test verilog-good-function {the next state is translated from the ff group} -body {
    lines_matching $good_model "Q <=*"
} -result {{Q <= (D&DE&~SCE) | (Q&~DE&~SCE) | (SCD&SCE);}}

test verilog-good-specify {the specify block holds the hand-worked values} -body {
    set text [read_text $good_model]
    regexp {specify\n(.*?)\n\s*endspecify} $text -> body
    lmap line [split $body \n] {string trim $line}
} -result {{(posedge CLK => (Q : D)) = (0.3040, 0.2700);} {$setuphold(posedge CLK, D, 0.1500, 0.0400);} {$setuphold(posedge CLK, DE, 0.2500, 0.0600);} {$width(posedge CLK, 0.2500);} {$width(negedge CLK, 0.2600);}}

test verilog-good-repeatable {a model written twice is identical} -body {
    lassign [generate $good acf_sedff_probe_1 again] status printed again
    list $status [expr {[read_text $again] eq [read_text $good_model]}]
} -result {0 1}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# Compiles the model with the testbench and runs it. Returns the lines that
# the testbench printed for Q.
proc simulate {name options} {
    global cases good_model scratch
    set image [file join $scratch $name testbench.vvp]
    file mkdir [file dirname $image]
    exec iverilog -g2012 {*}$options -o $image $good_model [file join $cases testbench.v] 2>@1
    set printed [exec vvp -n $image]
    regexp -all -inline {(?:early|late) Q=\S} $printed
}

test verilog-iverilog {the model compiles and Q takes D at the clock edge} -body {
    simulate iverilog {}
} -result {{early Q=1} {late Q=1}}

test verilog-iverilog-specify {with specify delays Q changes after the clock-to-Q delay} -body {
    simulate specify -gspecify
} -result {{early Q=x} {late Q=1}}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test verilog-missing-file {a missing Liberty fails} -body {
    refused [file join $cases nosuch.lib] acf_sedff_probe_1 missing "no Liberty file at [file join $cases nosuch.lib]"
} -result {1 1 0}

test verilog-empty-file {an empty Liberty fails with its line} -body {
    refused [file join $cases empty.lib] acf_sedff_probe_1 empty "empty.lib:1: the file is empty"
} -result {1 1 0}

test verilog-unbalanced {a missing closing brace fails with the open group} -body {
    refused [file join $cases unbalanced.lib] acf_sedff_probe_1 unbalanced \
        "unbalanced.lib:8: the file ends before the library group opened at line 1 is closed"
} -result {1 1 0}

test verilog-unterminated {an unterminated string fails with its line} -body {
    refused [file join $cases unterminated.lib] acf_sedff_probe_1 unterminated \
        "unterminated.lib:6: a string is not closed on its line"
} -result {1 1 0}

test verilog-semicolon {a missing semicolon fails with its line} -body {
    refused [file join $cases semicolon.lib] acf_sedff_probe_1 semicolon \
        "semicolon.lib:4: attribute 'area' is not ended by ';'"
} -result {1 1 0}

test verilog-no-cell {a cell that is not in the library fails} -body {
    refused $good acf_nosuch_1 no_cell {library "acf__probe" has no cell "acf_nosuch_1"}
} -result {1 1 0}

test verilog-no-cell-rise {a clock-to-Q arc without cell_rise fails} -body {
    refused [file join $cases norise.lib] acf_dff_probe_1 no_rise "timing () at line 25 has no cell_rise group"
} -result {1 1 0}

test verilog-stale {a failed run leaves no model of an earlier run} -body {
    set output [file join $scratch stale acf_sedff_probe_1.v]
    file mkdir [file dirname $output]
    file copy -force $good_model $output
    refused [file join $cases empty.lib] acf_sedff_probe_1 stale "the file is empty"
} -result {1 1 0}

test verilog-usage {a call without three arguments fails} -body {
    set pipe [open |[list [info nameofexecutable] $command $good 2>@1] r]
    set printed [read $pipe]
    catch {close $pipe} message options
    list [lindex [dict get $options -errorcode] 2] [string match "usage: *" $printed]
} -result {2 1}

# ----------------------------------------------------------------------------
# Liberty from char/liberty.tcl
# ----------------------------------------------------------------------------

# Figures for acf_sedff_recirc_1 in the form char::main collects them, with
# every table linear in its indexes, so that interpolation is exact.
proc writer_figures {} {
    set description [cells::describe acf_sedff_recirc_1]
    set slews {0.01 0.023 0.053 0.122 0.282 0.651 1.5}
    set constraint_slews {0.01 0.5 1.5}
    set figures [dict create description $description]

    foreach slew $slews {
        foreach load [dict get $description loads] {
            dict set figures arcs $slew $load [dict create \
                rise_delay  [expr {0.2 + 0.5 * $slew + 3 * $load}] \
                fall_delay  [expr {0.25 + 0.4 * $slew + 2 * $load}] \
                rise_slew   [expr {0.05 + 0.3 * $slew + 5 * $load}] \
                fall_slew   [expr {0.04 + 0.3 * $slew + 4 * $load}] \
                rise_energy 1.5 fall_energy 1.2]
        }
        foreach state [dict get $description clock_states] {
            dict set figures clock [lindex $state 0] $slew [dict create \
                rise_capacitance 0.0021 fall_capacitance 0.0019 rise_energy 2.0 fall_energy 1.8]
        }
        foreach pin [dict keys [dict get $description pin_states]] {
            dict set figures pins $slew $pin [dict create \
                rise_capacitance 0.0018 fall_capacitance 0.0017 rise_energy 0.6 fall_energy 0.5]
        }
        foreach pin [dict keys [dict get $description idle_states]] {
            dict set figures idle $slew $pin [dict create \
                rise_capacitance 0.0018 fall_capacitance 0.0017 rise_energy 0.3 fall_energy 0.2]
        }
    }
    dict set figures leakage {{"!CLK&!D&!DE&!SCD&!SCE&!Q" 0.8} {"CLK&D&DE&SCD&SCE&Q" 1.1}}

    foreach slew $constraint_slews {
        dict set figures pulse high $slew [expr {0.2 + 0.1 * $slew}]
        dict set figures pulse low  $slew [expr {0.25 + 0.2 * $slew}]
    }
    foreach pin [dict keys [dict get $description pin_states]] {
        foreach clock $constraint_slews {
            foreach data $constraint_slews {
                set key [list $clock $data]
                dict set figures constraints $pin setup rise $key [expr {0.1 + 0.2 * $clock + 0.1 * $data}]
                dict set figures constraints $pin setup fall $key [expr {0.12 + 0.1 * $clock + 0.1 * $data}]
                dict set figures constraints $pin hold rise $key [expr {0.02 - 0.1 * $clock + 0.2 * $data}]
                dict set figures constraints $pin hold fall $key [expr {-0.05 + 0.1 * $clock}]
            }
        }
    }
    return $figures
}

# Writes the cell group and library of those figures. Returns the library.
proc writer_library {} {
    global scratch
    set folder [file join $scratch writer]
    file mkdir $folder
    set cell [file join $folder cell.lib]
    set library [file join $folder acf__tt_025C_1v80.lib]
    liberty::write_cell $cell [writer_figures] 25.024
    liberty::write_library $library [cells::corner tt_025C_1v80] [list $cell]
    return $library
}

test verilog-writer-read {the library that liberty.tcl writes is read} -body {
    set cell [libread::cell [libread::read_file [writer_library]] acf_sedff_recirc_1]
    set pins {}
    foreach pin [libread::groups $cell pin] {
        lappend pins [lindex [libread::arguments $pin] 0]
    }
    list $pins [libread::attribute [libread::group $cell ff] next_state] \
        [llength [libread::groups [libread::group $cell test_cell] pin]]
} -result {{CLK D DE SCD SCE Q} {(D&DE&!SCE) | (IQ&!DE&!SCE) | (SCD&SCE)} 6}

test verilog-writer-idle-entry {D carries an energy entry with the enable off beside the one with it on} -body {
    set cell [libread::cell [libread::read_file [writer_library]] acf_sedff_recirc_1]
    set found {}
    foreach pin {D DE} {
        set powers [libread::groups [libread::group $cell pin $pin] internal_power]
        lappend found $pin [lmap power $powers {libread::attribute $power when}]
    }
    set found
} -result {D {!SCE&DE !SCE&!DE} DE !SCE&D&!Q}

test verilog-writer-model {the model of a liberty.tcl library holds the linear values} -body {
    lassign [generate [writer_library] acf_sedff_recirc_1 writer] status printed model
    list $status [ports $model] [lines_matching $model {[($]*}]
} -result {0 {CLK D DE SCD SCE VGND VNB VPB VPWR Q} {{(posedge CLK => (Q : D)) = (0.2900, 0.3200);} {$setuphold(posedge CLK, D, 0.1500, 0.0350);} {$setuphold(posedge CLK, DE, 0.1500, 0.0350);} {$setuphold(posedge CLK, SCD, 0.1500, 0.0350);} {$setuphold(posedge CLK, SCE, 0.1500, 0.0350);} {$width(posedge CLK, 0.2150);} {$width(negedge CLK, 0.2800);}}}

cleanupTests
