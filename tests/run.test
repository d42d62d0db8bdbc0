# ============================================================================
# run.test  Counting and listed misses of the test driver
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set driver  [file join $root tests run.tcl]
set cases   [file join $root tests cases runner]
set scratch [file join $root build tests run]

file delete -force $scratch
file mkdir $scratch

# Runs the driver and returns its exit status, its last line and its output.
proc driver {suite misses} {
    global driver cases
    set command [list [info nameofexecutable] $driver -suite [file join $cases $suite] -misses $misses]
    set pipe [open |[list {*}$command 2>@1] r]
    set output [string trimright [read $pipe]]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status [lindex [split $output "\n"] end] $output]
}

proc misses {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Failures and listed misses
# ----------------------------------------------------------------------------

test run-unlisted-failure {a failure that is not listed fails the run} -body {
    lrange [driver basic [misses none ""]] 0 1
} -result {1 {1 passed, 1 failed}}

test run-listed-miss {a listed failure is reported and does not fail the run} -body {
    lassign [driver basic [misses listed "sample-fail kept to test the driver\n"]] status last output
    list $status $last [string match "*listed miss: sample-fail (kept to test the driver)*" $output]
} -result {0 {1 passed, 1 failed} 1}

test run-stale-miss {a listed test that passes fails the run} -body {
    set path [misses stale "sample-fail kept to test the driver\nsample-pass no longer fails\n"]
    lassign [driver basic $path] status last output
    list $status $last [string match "*sample-pass passed but is listed*" $output]
} -result {1 {1 passed, 1 failed} 1}

test run-unknown-miss {a listed test that never ran fails the run} -body {
    set path [misses unknown "sample-fail kept to test the driver\nsample-gone removed long ago\n"]
    lassign [driver basic $path] status last output
    list $status $last [string match "*sample-gone is listed*did not run*" $output]
} -result {1 {1 passed, 1 failed} 1}

test run-miss-without-reason {a listed miss must give its reason} -body {
    lassign [driver basic [misses bare "sample-fail\n"]] status last output
    list $status $last [string match "*gives no reason*" $output]
} -result {1 {1 passed, 1 failed} 1}

test run-misses-absent {a missing list of misses fails the run} -body {
    lassign [driver basic [file join $scratch nonexistent]] status last output
    list $status $last [string match "*nonexistent does not exist*" $output]
} -result {1 {1 passed, 1 failed} 1}

# ----------------------------------------------------------------------------
# Files that cannot be counted
# ----------------------------------------------------------------------------

test run-broken-file {a file that stops with an error counts as a failure} -body {
    lassign [driver broken [misses none ""]] status last output
    list $status $last [string match "*broken.test ended with status*" $output]
} -result {1 {1 passed, 1 failed} 1}

test run-skipped {a skipped test counts as a failure} -body {
    lrange [driver skipped [misses none ""]] 0 1
} -result {1 {0 passed, 1 failed}}

test run-no-tests {a file that runs no test counts as a failure} -body {
    lrange [driver empty [misses none ""]] 0 1
} -result {1 {0 passed, 1 failed}}

test run-no-files {a suite without test files fails} -body {
    file mkdir [file join $scratch nofiles]
    lrange [driver [file join $scratch nofiles] [misses none ""]] 0 1
} -result {1 {0 passed, 0 failed}}

cleanupTests
