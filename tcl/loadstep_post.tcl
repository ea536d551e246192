# ==============================================================================
# loadstep_post.tcl        undershoot and settling of loadstep.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] loadstep.tcl]

proc fail {message} {
    puts stderr "loadstep_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set to a run folder"
}

# ------------------------------------------------------------------------------
# step timing
# ------------------------------------------------------------------------------

set step       14e-6
set release    30e-6
set runEnd     38e-6
set finalFrom  26e-6
set finalTo    30e-6
set tolerance  0.01

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

set path [file join $env(SIGNOFF_DIR) loadstep.raw]
if {[catch {
    lassign [loadstep::waveform $path v(vout)] times values
    set before     [loadstep::sample $times $values $step]
    lassign [loadstep::lowest $times $values $step $runEnd] low lowTime
    set final      [loadstep::mean $times $values $finalFrom $finalTo]
    set undershoot [loadstep::undershoot $times $values $step $runEnd]
    set settling   [loadstep::settling $times $values $step $release $finalFrom $finalTo $tolerance]
} message]} {
    fail $message
}

puts [format "load step: VOUT %.5f V at the step, lowest %.5f V at %.3f us, final %.5f V" \
    $before $low [expr {$lowTime * 1e6}] $final]
puts [format "%-14s = %.3f" undershoot_mv [expr {$undershoot * 1e3}]]
puts [format "%-14s = %.4f" settle_us [expr {$settling * 1e6}]]
