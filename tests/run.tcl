# ============================================================================
# run.tcl  Runs every tcltest suite and counts the results
# ============================================================================

set driver [file normalize [info script]]

# ----------------------------------------------------------------------------
# One test file, in a child process
# ----------------------------------------------------------------------------

proc run_file {path} {
    set ::argv {}
    set ::argc 0
    package require tcltest
    tcltest::configure -verbose {pass skip error}
    namespace eval :: {namespace import -force ::tcltest::*}

    if {[catch {uplevel #0 [list source $path]} message]} {
        puts stderr "[file tail $path]: $::errorInfo"
        exit 2
    }
    exit 0
}

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

proc read_misses {path} {
    set misses [dict create]
    set problems {}
    if {![file isfile $path]} {
        lappend problems "$path does not exist"
        return [list $misses $problems]
    }
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            lappend problems "$path: line $number gives no reason: $line"
            continue
        }
        if {[dict exists $misses $name]} {
            lappend problems "$path: line $number lists $name twice"
        }
        dict set misses $name $reason
    }
    close $channel
    return [list $misses $problems]
}

# ----------------------------------------------------------------------------
# Every test file, with its results
# ----------------------------------------------------------------------------

# Each file runs in its own tclsh, so that a crash, a hang or an exit is
# counted against that file alone. Results are {name outcome detail}.
proc run_suite_file {path limit} {
    global driver

    set command [list timeout -k 10 $limit [info nameofexecutable] $driver -file $path 2>@1]
    set pipe [open |$command r]
    set results {}
    set failed {}
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend results [list $name passed ""]
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name reason]} {
            lappend results [list $name skipped $reason]
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            if {$name ni $failed} {
                lappend failed $name
                lappend results [list $name failed ""]
            }
        }
    }
    flush stdout

    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default     { set status $message }
        }
    }

    set file [file tail $path]
    if {$status eq "124" || $status eq "137"} {
        lappend results [list $file failed "timed out after $limit s"]
    } elseif {$status ne "0"} {
        lappend results [list $file failed "ended with status $status"]
    } elseif {[llength $results] == 0} {
        lappend results [list $file failed "ran no tests"]
    }
    return $results
}

proc main {arguments} {
    set suite  [file dirname $::driver]
    set misses ""
    set limit  1800
    foreach {option value} $arguments {
        switch -- $option {
            -suite   { set suite $value }
            -misses  { set misses $value }
            -timeout { set limit $value }
            -file    { run_file [file normalize $value] }
            default {
                puts stderr "run.tcl: unknown option $option"
                puts "0 passed, 0 failed"
                exit 2
            }
        }
    }
    if {$misses eq ""} {
        set misses [file join $suite misses]
    }

    lassign [read_misses $misses] listed problems

    set files [lsort [glob -nocomplain -directory $suite -types f *.test]]
    if {[llength $files] == 0} {
        lappend problems "no test files in $suite"
    }

    set results {}
    foreach path $files {
        lappend results {*}[run_suite_file $path $limit]
    }

    # tally
    set passed 0
    set failed 0
    set seen {}
    set report {}
    foreach result $results {
        lassign $result name outcome detail
        lappend seen $name
        if {$outcome eq "passed"} {
            incr passed
            if {[dict exists $listed $name]} {
                lappend problems "$name passed but is listed in $misses"
            }
            continue
        }
        incr failed
        if {$outcome eq "skipped"} {
            set detail "skipped ($detail)"
        }
        if {[dict exists $listed $name]} {
            lappend report "listed miss: $name ([dict get $listed $name])"
        } else {
            lappend problems [string trimright "failed: $name $detail"]
        }
    }
    dict for {name reason} $listed {
        if {$name ni $seen} {
            lappend problems "$name is listed in $misses but did not run"
        }
    }

    puts ""
    foreach line $report {
        puts $line
    }
    foreach line $problems {
        puts "error: $line"
    }
    puts "$passed passed, $failed failed"
    exit [expr {[llength $problems] > 0}]
}

main $argv
