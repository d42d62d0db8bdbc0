# ============================================================================
# jobtime.tcl  One characterisation job with its transients and CPU time
# ============================================================================

# Runs char::main of the characteriser in CHAR (this one or an older copy)
# and prints one line: transients, wall seconds, and the CPU seconds of
# tclsh and of its ngspice processes, which it has waited for by then.

namespace eval jobtime {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $jobtime::here ngspice.tcl]

# The transient count that the job wrote in its job.txt
proc jobtime::transients {folder} {
    set path [file join $folder job.txt]
    if {[catch {open $path r} channel]} {
        error "the job wrote no $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp {^\S+ \S+ ([0-9]+) transients } $text -> count]} {
        error "$path holds no transient count: [string trim $text]"
    }
    return $count
}

proc jobtime::main {char cell corner netlist lef folder} {
    set characteriser [file join $char characterise.tcl]
    if {![file isfile $characteriser]} {
        error "no characteriser at $characteriser"
    }
    set started [clock milliseconds]
    uplevel #0 [list source $characteriser]
    char::main $cell $corner $netlist $lef $folder
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    lassign [ngspice::stat_times /proc/self/stat] own children
    return [format "jobtime: %s %s %d transients %.1f s, CPU %.1f s tclsh %.1f s ngspice" \
        $cell $corner [transients $folder] $seconds $own $children]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh char/jobtime.tcl CHAR CELL CORNER NETLIST LEF FOLDER"
        exit 2
    }
    if {[catch {jobtime::main {*}$argv} message]} {
        puts stderr "jobtime: $message"
        exit 1
    }
    puts $message
}
