# ==============================================================================
# trim_post.tcl            step, range and monotonicity of trim_steps.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] trim.tcl]

proc fail {message} {
    puts stderr "trim_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set to a run folder"
}
set log [file join $env(SIGNOFF_DIR) run.log]
if {[catch {open $log r} channel]} {
    fail "no run.log in $env(SIGNOFF_DIR)"
}
set text [read $channel]
close $channel

if {[catch {trim::readLog $text vout_code 16} volts]} {
    fail $volts
}
if {[catch {trim::figures $volts 1.2 8} figures]} {
    fail $figures
}
puts [format "step_least_pct = %.4f" [dict get $figures step_least]]
puts [format "step_most_pct = %.4f" [dict get $figures step_most]]
puts [format "range_low_pct = %.4f" [dict get $figures range_low]]
puts [format "range_high_pct = %.4f" [dict get $figures range_high]]
