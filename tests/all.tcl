# ==============================================================================
# all.tcl                  runs every tcltest file in tests
# ==============================================================================

package require tcltest 2

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -tmpdir [file join $here cases]
tcltest::configure {*}$argv
exit [tcltest::runAllTests]
