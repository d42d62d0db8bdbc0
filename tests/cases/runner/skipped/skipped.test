# ============================================================================
# skipped.test  A test that tcltest skips
# ============================================================================

package require tcltest
namespace import ::tcltest::*

testConstraint never 0

test skipped-never {a test whose constraint is never met} -constraints never -body {
    expr {1 + 1}
} -result 2

cleanupTests
