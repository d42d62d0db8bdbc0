# ============================================================================
# broken.test  A test file that stops with an error
# ============================================================================

package require tcltest
namespace import ::tcltest::*

test broken-pass {a test that passes before the error} -body {
    expr {1 + 1}
} -result 2

error "the file stops here"
