# ============================================================================
# ngspice.tcl  One ngspice process driven through a pipe
# ============================================================================

namespace eval ngspice {
    variable sessions [dict create]
    variable counter 0
}

# ----------------------------------------------------------------------------
# Start and stop
# ----------------------------------------------------------------------------

# The deck is loaded once, with its models, and every run after that is a
# set of interactive commands on the same circuit.
proc ngspice::start {deck folder log} {
    variable sessions
    variable counter

    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -p [file tail $deck] 2>@1] r+} channel]
    cd $here
    if {$failed} {
        error "ngspice did not start: $channel"
    }
    fconfigure $channel -buffering line -translation lf

    set session session[incr counter]
    set logchannel [open $log w]
    dict set sessions $session [dict create channel $channel log $logchannel logpath $log transients 0 sentinel 0]

    set lines [command $session {"set num_threads=1"}]
    foreach line $lines {
        if {[regexp -nocase {error|could not find|unknown subckt|no such file} $line]} {
            stop $session
            error "ngspice could not load $deck: $line"
        }
    }
    return $session
}

proc ngspice::stop {session} {
    variable sessions
    set channel [dict get $sessions $session channel]
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
    close [dict get $sessions $session log]
    dict unset sessions $session
}

# CPU seconds from a /proc stat file, user and system: {own children},
# where children counts the child processes that have been waited for
proc ngspice::stat_times {path} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks] || $ticks <= 0} {
            error "cannot read the clock ticks per second: $ticks"
        }
    }
    if {[catch {open $path r} channel]} {
        error "cannot read CPU times: $channel"
    }
    set text [read $channel]
    close $channel

    # The command name in parentheses may hold spaces and parentheses
    set end [string last ")" $text]
    if {$end < 0} {
        error "$path holds no command name in parentheses"
    }
    set fields [regexp -all -inline {\S+} [string range $text $end+1 end]]
    set times [lrange $fields 11 14]
    if {[llength $times] != 4} {
        error "$path ends before its CPU times"
    }
    foreach value $times {
        if {![string is integer -strict $value] || $value < 0} {
            error "$path gives '$value' where a CPU time in ticks was expected"
        }
    }
    lassign $times user system children_user children_system
    return [list [expr {double($user + $system) / $ticks}] [expr {double($children_user + $children_system) / $ticks}]]
}

proc ngspice::cpu_seconds {pid} {
    return [lindex [stat_times /proc/$pid/stat] 0]
}

proc ngspice::cpu {session} {
    variable sessions
    return [cpu_seconds [lindex [pid [dict get $sessions $session channel]] 0]]
}

proc ngspice::transients {session} {
    variable sessions
    return [dict get $sessions $session transients]
}

# Writes a deck from its lines, with the options that every deck of the
# project shares and the closing .end
proc ngspice::write_deck {path lines} {
    lappend lines ".option klu method=gear reltol=1e-3 abstol=1e-14 chgtol=1e-16" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The netlist at path must define the cell with the ports given, in that
# order, as the schematic has them.
proc ngspice::check_ports {path cell ports} {
    if {![file isfile $path]} {
        error "the netlist $path does not exist"
    }
    set channel [open $path r]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt] && [string equal -nocase [lindex $fields 1] $cell]} {
            set found [lrange $fields 2 end]
            if {[string tolower $found] ne [string tolower $ports]} {
                error "the subckt $cell in $path has the ports $found where $ports was expected"
            }
            return
        }
    }
    error "the netlist $path defines no subckt $cell"
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

# Sends the commands and returns every line printed until the sentinel.
# ngspice prompts are stripped.
proc ngspice::command {session commands} {
    variable sessions
    set channel [dict get $sessions $session channel]
    set log     [dict get $sessions $session log]
    set number  [dict get $sessions $session sentinel]
    dict set sessions $session sentinel [incr number]
    set sentinel "@@done$number@@"

    foreach line $commands {
        puts $log "> $line"
        puts $channel $line
        if {[string match "tran *" $line]} {
            dict set sessions $session transients [expr {[dict get $sessions $session transients] + 1}]
        }
    }
    puts $channel "echo $sentinel"
    flush $channel

    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            if {[eof $channel]} {
                error "ngspice ended before it answered (see [dict get $sessions $session logpath])"
            }
            continue
        }
        regsub -all {\x1b\[[0-9;]*[A-Za-z]} $line "" line
        regsub {^ngspice [0-9]+ -> } $line "" line
        puts $log $line
        if {$line eq $sentinel} {
            break
        }
        lappend lines $line
    }
    return $lines
}

# ----------------------------------------------------------------------------
# One transient with its measurements
# ----------------------------------------------------------------------------

# setup: alter commands before the run. measures: name -> meas text after
# "meas tran NAME". Returns a dict of the measurements that ngspice found,
# and raises an error on any other complaint.
proc ngspice::transient {session setup step stop maximum measures {lets {}}} {
    set commands $setup
    lappend commands [format "tran %.6g %.6g 0 %.6g" $step $stop $maximum]
    foreach {name expression} $lets {
        lappend commands "let $name = $expression"
    }
    foreach {name text} $measures {
        lappend commands "meas tran $name $text"
    }
    lappend commands "destroy all"
    set lines [command $session $commands]
    return [parse $lines [dict keys $measures]]
}

proc ngspice::parse {lines names} {
    set found [dict create]
    foreach line $lines {
        if {[regexp {^(\S+)\s+=\s+(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {$name in $names} {
                if {![string is double -strict $value]} {
                    error "ngspice printed an unreadable value for $name: $line"
                }
                dict set found $name $value
            }
            continue
        }
        if {[regexp {^\s*meas tran (\S+) .* failed!$} $line -> name]} {
            continue
        }
        if {[regexp {^Error: measure\s} $line] || [regexp {^\s*Error: measure} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix|aborted} $line]} {
            error "ngspice: $line"
        }
    }
    return $found
}
