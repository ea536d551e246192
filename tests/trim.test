# ==============================================================================
# trim.test                trim code choice, steps and log reading
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure {*}$argv
source [file join $here .. tcl trim.tcl]

proc errorKind {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 0]
    }
    return "no error"
}

# VOUT rising by a fixed fraction per code from a start.
proc ramp {start fraction count} {
    set volts {}
    set volt $start
    for {set code 0} {$code < $count} {incr code} {
        lappend volts $volt
        set volt [expr {$volt * (1.0 + $fraction)}]
    }
    return $volts
}

# ------------------------------------------------------------------------------
# steps and range
# ------------------------------------------------------------------------------

test figures-steps {a ramp of 0.23 % per code gives that step both ways} -body {
    set figures [trim::figures [ramp 1.18 0.0023 16] 1.2 8]
    format "%.4f %.4f" [dict get $figures step_least] [dict get $figures step_most]
} -result {0.2300 0.2300}

test figures-range {the range is counted from the middle code} -body {
    set figures [trim::figures [ramp 1.18 0.0023 16] 1.2 8]
    format "%.3f %.3f" [dict get $figures range_low] [dict get $figures range_high]
} -result {-1.821 1.621}

test figures-falling {one falling step shows as a negative least step} -body {
    set volts [ramp 1.18 0.0023 16]
    lset volts 5 [expr {[lindex $volts 3] * 0.999}]
    expr {[dict get [trim::figures $volts 1.2 8] step_least] < 0}
} -result 1

test figures-larger {a doubled step is the greatest, in either place} -body {
    set volts [ramp 1.18 0.0023 4]
    set first [lreplace $volts 1 end [expr {[lindex $volts 0] * 1.0046}] [expr {[lindex $volts 0] * 1.0069}] [expr {[lindex $volts 0] * 1.0092}]]
    set last [lreplace $volts end end [expr {[lindex $volts 2] * 1.0046}]]
    format "%.2f %.2f" [dict get [trim::figures $first 1.2 1] step_most] [dict get [trim::figures $last 1.2 1] step_most]
} -result {0.46 0.46}

test figures-code {the chosen code is the nearest, and its margin the nearer end} -body {
    set figures [trim::figures [ramp 1.18 0.0023 16] 1.2 8]
    list [dict get $figures code] [dict get $figures margin] [format %.3f [dict get $figures error_pct]]
} -result {7 7 -0.073}

test figures-short {one code is refused} -body {
    errorKind {trim::figures {1.2} 1.2 0}
} -result TRIM

test figures-middle {a middle code outside the codes is refused} -body {
    errorKind {trim::figures {1.19 1.2 1.21} 1.2 3}
} -result TRIM

# ------------------------------------------------------------------------------
# nearest code
# ------------------------------------------------------------------------------

test nearest-order {the nearer of two codes wins in either order} -body {
    list [trim::nearest {8 1.1990 9 1.2020} 1.2] [trim::nearest {9 1.2010 8 1.1980} 1.2]
} -result {8 9}

test nearest-tie {of two equally near codes the lower wins} -body {
    trim::nearest {10 1.2025 9 1.1975} 1.2
} -result 9

test nearest-empty {no code is refused} -body {
    errorKind {trim::nearest {} 1.2}
} -result TRIM

test nearest-nan {a code that read nan is refused} -body {
    errorKind {trim::nearest {8 1.2 9 nan} 1.2}
} -result TRIM

# ------------------------------------------------------------------------------
# reading ngspice's output
# ------------------------------------------------------------------------------

test readlog-values {values come back in code order} -body {
    trim::readLog "vout_code_1        =  1.203e+00 from= 1e-06\nvout_code_0        =  1.200e+00 from= 1e-06\n" vout_code 2
} -result {1.200e+00 1.203e+00}

test readlog-missing {a missing code fails} -body {
    errorKind {trim::readLog "vout_code_0 = 1.2\n" vout_code 2}
} -result TRIM

test readlog-twice {a code printed twice fails} -body {
    errorKind {trim::readLog "vout_code_0 = 1.2\nvout_code_0 = 1.21\nvout_code_1 = 1.22\n" vout_code 2}
} -result TRIM

test readlog-nan {nan and inf fail} -body {
    list [errorKind {trim::readLog "vout_code_0 = 1.2\nvout_code_1 = nan\n" vout_code 2}] \
        [errorKind {trim::readLog "vout_code_0 = 1.2\nvout_code_1 = inf\n" vout_code 2}]
} -result {TRIM TRIM}

test readvalue-garbled {a garbled or missing value fails} -body {
    list [errorKind {trim::readValue "vout_reset = 1.2x\n" vout_reset}] [errorKind {trim::readValue "" vout_reset}]
} -result {TRIM TRIM}

cleanupTests
