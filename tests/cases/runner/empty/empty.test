# ============================================================================
# empty.test  A test file that defines no test
# ============================================================================

package require tcltest
