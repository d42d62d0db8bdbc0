# ============================================================================
# library.tcl  Joins the cell groups of one corner into Liberty
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here cells.tcl]
source [file join $here liberty.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh char/library.tcl CORNER OUTPUT.lib CELL_GROUP.lib ..."
    exit 2
}
set cell_files [lassign $argv corner_name output]

if {[catch {
    set corner [cells::corner $corner_name]
    file mkdir [file dirname $output]
    liberty::write_library $output.part $corner $cell_files
    file rename -force $output.part $output
} message]} {
    file delete -force $output.part
    puts stderr "library.tcl: $message"
    exit 1
}
