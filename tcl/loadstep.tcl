# ==============================================================================
# loadstep.tcl             undershoot and settling of a load step
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]

namespace eval loadstep {}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

# The error code is {LOADSTEP kind}: input, order or range.
proc loadstep::fail {kind message} {
    return -code error -errorcode [list LOADSTEP $kind] $message
}

proc loadstep::CheckNumbers {what values} {
    foreach value $values {
        if {![string is double -strict $value] || !($value == $value && abs($value) < 1e300)} {
            fail input "$what holds '$value', not a finite number"
        }
    }
}

proc loadstep::CheckWaveform {times values} {
    CheckNumbers time $times
    CheckNumbers values $values
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        fail input "time and values differ in length or hold fewer than 2 points"
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later < $earlier} {
            fail input "time is not rising"
        }
    }
}

proc loadstep::CheckWindow {times from to what} {
    CheckNumbers "the $what window" [list $from $to]
    if {$to <= $from} {
        fail order "the $what window from $from s to $to s is empty or reversed"
    }
    CheckCovered $times $from $to "the $what window from $from s to $to s"
}

proc loadstep::CheckCovered {times from to description} {
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail range "the run covers [lindex $times 0] s to [lindex $times end] s, not $description"
    }
}

# ------------------------------------------------------------------------------
# waveform access
# ------------------------------------------------------------------------------

# Time and one node's values from the single transient plot of a raw file.
proc loadstep::waveform {path node} {
    set plots [rawfile::readRaw $path]
    if {[llength $plots] != 1} {
        rawfile::fail garbled "$path: [llength $plots] plots, one expected"
    }
    set plot [lindex $plots 0]
    if {[lindex [dict get $plot vectors] 0] ne "time"} {
        rawfile::fail garbled "$path: not a transient plot"
    }
    set times  [lmap value [rawfile::vector $plot time] {lindex $value 0}]
    set values [lmap value [rawfile::vector $plot $node] {lindex $value 0}]
    list $times $values
}

# The value at time t, interpolated linearly.
proc loadstep::sample {times values t} {
    CheckWaveform $times $values
    CheckNumbers time [list $t]
    CheckCovered $times $t $t "$t s"
    set k 0
    while {[lindex $times $k+1] < $t} {
        incr k
    }
    Between $times $values $k $t
}

proc loadstep::Between {times values k t} {
    set t1 [lindex $times $k]
    set t2 [lindex $times $k+1]
    set v1 [lindex $values $k]
    set v2 [lindex $values $k+1]
    if {$t2 == $t1} {
        return $v2
    }
    expr {$v1 + double($t - $t1) / ($t2 - $t1) * ($v2 - $v1)}
}

# The points from one time to another as a list of {t v}: the values at both
# ends, interpolated, and every sample in between.
proc loadstep::Window {times values from to what} {
    CheckWaveform $times $values
    CheckWindow $times $from $to $what
    set points [list [list $from [sample $times $values $from]]]
    set k 0
    foreach t $times value $values {
        if {$t > $from && $t < $to} {
            lappend points [list $t $value]
        } elseif {$t >= $to} {
            break
        }
        incr k
    }
    lappend points [list $to [Between $times $values [expr {max($k - 1, 0)}] $to]]
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

# Lowest value from one time to another. Returns {value time}; the earliest
# of equal values wins.
proc loadstep::lowest {times values from to} {
    set best {}
    foreach point [Window $times $values $from $to undershoot] {
        lassign $point t value
        if {$best eq "" || $value < [lindex $best 0]} {
            set best [list $value $t]
        }
    }
    return $best
}

# Time average from one time to another, by trapezoids.
proc loadstep::mean {times values from to} {
    set area 0.0
    set previous {}
    foreach point [Window $times $values $from $to final-value] {
        if {$previous ne ""} {
            lassign $previous t1 v1
            lassign $point t2 v2
            set area [expr {$area + 0.5 * ($v1 + $v2) * ($t2 - $t1)}]
        }
        set previous $point
    }
    expr {$area / ($to - $from)}
}

# VOUT at the step less the lowest VOUT from the step to the end of the
# window, in volts. The step's own value is part of the window, so a VOUT
# that only rises reads 0.
proc loadstep::undershoot {times values step end} {
    set before [sample $times $values $step]
    expr {$before - [lindex [lowest $times $values $step $end] 0]}
}

# Time from the step to the last point of the plateau that lies outside the
# band, in seconds. The band is tolerance times the final value either side
# of it, and the final value is the mean over the final window. The plateau's
# end is checked as a point of its own, so a VOUT still outside there reads
# the whole plateau, and one that never leaves the band reads 0.
proc loadstep::settling {times values step end finalFrom finalTo tolerance} {
    CheckNumbers tolerance [list $tolerance]
    if {$tolerance <= 0} {
        fail input "the tolerance is $tolerance, not above 0"
    }
    set final [mean $times $values $finalFrom $finalTo]
    set band [expr {$tolerance * abs($final)}]
    set exit $step
    foreach point [Window $times $values $step $end plateau] {
        lassign $point t value
        if {abs($value - $final) > $band} {
            set exit $t
        }
    }
    expr {$exit - $step}
}
