# ==============================================================================
# trim.tcl                 trim code choice and step figures
# ==============================================================================

package require Tcl 8.6

namespace eval trim {}

proc trim::fail {message} {
    return -code error -errorcode {TRIM} "trim: $message"
}

# A number that is neither NaN nor infinite, as ngspice can print both.
proc trim::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# ------------------------------------------------------------------------------
# figures of one sweep
# ------------------------------------------------------------------------------

# VOUT at each code, lowest code first. Returns the code nearest the target,
# its error in percent of the target (signed), its distance from the nearer
# end, the least and greatest step between neighbouring codes in percent of
# the lower one, and both ends of the range in percent of VOUT at the middle
# code.
proc trim::figures {volts target middle} {
    if {[llength $volts] < 2} {
        trim::fail "[llength $volts] codes given, at least 2 needed"
    }
    if {![string is integer -strict $middle] || $middle < 0 || $middle >= [llength $volts]} {
        trim::fail "middle code '$middle' is not one of the [llength $volts] codes"
    }
    foreach volt $volts {
        if {![trim::finite $volt] || $volt <= 0.0} {
            trim::fail "VOUT of '$volt' is not a positive number"
        }
    }

    set best 0
    set code 0
    foreach volt $volts {
        if {abs($volt - $target) < abs([lindex $volts $best] - $target)} {
            set best $code
        }
        incr code
    }

    set steps {}
    foreach lower [lrange $volts 0 end-1] upper [lrange $volts 1 end] {
        lappend steps [expr {($upper / $lower - 1.0) * 100.0}]
    }
    set steps [lsort -real $steps]

    set last [expr {[llength $volts] - 1}]
    dict create \
        code       $best \
        error_pct  [expr {([lindex $volts $best] / $target - 1.0) * 100.0}] \
        margin     [expr {min($best, $last - $best)}] \
        step_least [lindex $steps 0] \
        step_most  [lindex $steps end] \
        range_low  [expr {([lindex $volts 0] / [lindex $volts $middle] - 1.0) * 100.0}] \
        range_high [expr {([lindex $volts end] / [lindex $volts $middle] - 1.0) * 100.0}]
}

# VOUT by code, as a dict, and the target. Returns the code whose VOUT is
# nearest the target; of two equally near, the lower.
proc trim::nearest {volts target} {
    if {[dict size $volts] == 0} {
        trim::fail "no code measured"
    }
    set best ""
    foreach code [lsort -integer [dict keys $volts]] {
        set volt [dict get $volts $code]
        if {![trim::finite $volt] || $volt <= 0.0} {
            trim::fail "VOUT of '$volt' at code $code is not a positive number"
        }
        if {$best eq "" || abs($volt - $target) < abs([dict get $volts $best] - $target)} {
            set best $code
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# simulator output
# ------------------------------------------------------------------------------

# The values of name_0 ... name_(count-1) as ngspice's meas prints them.
# A missing, repeated or garbled line fails.
proc trim::readLog {text name count} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp "^\\s*${name}_(\\d+)\\s*=\\s*(\\S+)" $line -> index value]} {
            continue
        }
        if {![trim::finite $value]} {
            trim::fail "${name}_$index reads '$value'"
        }
        if {[dict exists $values $index]} {
            trim::fail "${name}_$index is printed twice"
        }
        dict set values $index $value
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $values $index]} {
            trim::fail "${name}_$index is not printed"
        }
        lappend result [dict get $values $index]
    }
    return $result
}

# The value of one name as ngspice's meas prints it.
proc trim::readValue {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        trim::fail "$name is printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![trim::finite $value]} {
        trim::fail "$name reads '$value'"
    }
    return $value
}
