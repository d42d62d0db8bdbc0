# ============================================================================
# sample.test  One passing and one failing test for run.tcl
# ============================================================================

package require tcltest
namespace import ::tcltest::*

test sample-pass {a test that passes} -body {
    expr {1 + 1}
} -result 2

test sample-fail {a test that fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
