# ==============================================================================
# loopgain.tcl             double-injection loop gain and its margins
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]

namespace eval loopgain {
    variable pi [expr {acos(-1.0)}]
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

proc loopgain::fail {kind message} {
    return -code error -errorcode [list LOOPGAIN $kind] $message
}

# ------------------------------------------------------------------------------
# raw files, read by rawfile.tcl
# ------------------------------------------------------------------------------

proc loopgain::readAc {path} {
    rawfile::readAc $path
}

proc loopgain::vector {plot name} {
    rawfile::vector $plot $name
}

proc loopgain::frequencies {plot} {
    rawfile::frequencies $plot
}

# ------------------------------------------------------------------------------
# complex arithmetic on {re im} pairs
# ------------------------------------------------------------------------------

proc loopgain::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc loopgain::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc loopgain::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loopgain::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        fail singular "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
         [expr {($ai * $br - $ar * $bi) / $denominator}]
}

# ------------------------------------------------------------------------------
# Tian's double injection
# ------------------------------------------------------------------------------
# Break source V(+) on the amplifier side, V(-) on the driving side, current
# source into the + node. v is the + node voltage, i the ngspice branch current
# of the break source. Run 1 injects 1 V, run 2 injects 1 A. The return ratio
# has T > 0 at DC for negative feedback and goes unstable at T = -1.

proc loopgain::tian {v1 i1 v2 i2} {
    set count [llength $v1]
    if {[llength $i1] != $count || [llength $v2] != $count || [llength $i2] != $count} {
        fail garbled "injection runs differ in length"
    }
    set result {}
    foreach a $v1 b $i1 c $v2 d $i2 {
        # T = -1 / (1 - 1/D) = -D / (D - 1)
        set cross [csub [cmul $b $c] [cmul $a $d]]
        set sum [cadd [cadd $cross $cross] [cadd $a $d]]
        set t [cdiv $sum [csub $sum {1.0 0.0}]]
        lappend result [list [expr {-[lindex $t 0]}] [expr {-[lindex $t 1]}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Bode figures
# ------------------------------------------------------------------------------

proc loopgain::bode {values} {
    variable pi
    set magnitudes {}
    set phases {}
    set previous {}
    foreach value $values {
        lassign $value re im
        set modulus [expr {hypot($re, $im)}]
        if {$modulus == 0.0} {
            fail singular "loop gain is exactly zero"
        }
        lappend magnitudes [expr {20.0 * log10($modulus)}]

        # unwrap from the first point
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend phases $phase
        set previous $phase
    }
    list $magnitudes $phases
}

# An angle in degrees folded into (-180, 180].
proc loopgain::wrap {angle} {
    set folded [expr {fmod($angle, 360.0)}]
    if {$folded > 180.0} {
        set folded [expr {$folded - 360.0}]
    } elseif {$folded <= -180.0} {
        set folded [expr {$folded + 360.0}]
    }
    return $folded
}

# Linear interpolation on a log-frequency axis.
proc loopgain::interpolate {frequencies values frequency} {
    set last [expr {[llength $frequencies] - 1}]
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies $last]} {
        fail range "$frequency Hz lies outside the sweep"
    }
    for {set k 0} {$k < $last} {incr k} {
        set low  [lindex $frequencies $k]
        set high [lindex $frequencies $k+1]
        if {$frequency <= $high} {
            set fraction [expr {log($frequency / $low) / log($high / $low)}]
            set a [lindex $values $k]
            set b [lindex $values $k+1]
            return [expr {$a + $fraction * ($b - $a)}]
        }
    }
    return [lindex $values $last]
}

# Every 0 dB crossing with its phase margin, the worst phase margin, the gain
# margin and the magnitude at one spot frequency. Fails when the figures can't
# be decided from the sweep.
#
# The phase margin is the angle from -1 at each crossing, folded into
# (-180, 180], because an inner loop with a right-half-plane pole starts the
# phase at -180 deg and unwraps it past +180. Net counterclockwise turns of
# 1 + T are returned for such loops, and a clockwise turn fails outright.
proc loopgain::margins {frequencies values {spot 1e4}} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $values] != $count} {
        fail garbled "sweep too short or vectors differ in length"
    }
    for {set k 1} {$k < $count} {incr k} {
        if {!([lindex $frequencies $k] > [lindex $frequencies $k-1]) || [lindex $frequencies $k-1] <= 0} {
            fail garbled "frequencies are not positive and rising"
        }
    }
    lassign [bode $values] magnitudes phases
    set first [lindex $frequencies 0]
    set last  [lindex $frequencies end]

    # sweep limits
    if {[lindex $magnitudes 0] < 0.0} {
        fail range [format "loop gain is %.2f dB at %g Hz, below 0 dB at the lowest frequency" \
            [lindex $magnitudes 0] $first]
    }
    if {[lindex $magnitudes end] >= 0.0} {
        fail range [format "loop gain is still %.2f dB at %g Hz, the last crossing lies beyond the sweep" \
            [lindex $magnitudes end] $last]
    }

    # gain crossings
    set crossings {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set a [lindex $magnitudes $k]
        set b [lindex $magnitudes $k+1]
        if {($a >= 0.0) == ($b >= 0.0)} continue
        set fraction [expr {$a / ($a - $b)}]
        set low  [lindex $frequencies $k]
        set high [lindex $frequencies $k+1]
        set frequency [expr {$low * pow($high / $low, $fraction)}]
        set pa [lindex $phases $k]
        set pb [lindex $phases $k+1]
        set phase [expr {$pa + $fraction * ($pb - $pa)}]
        lappend crossings [dict create frequency $frequency phase $phase \
            pm [wrap [expr {180.0 + $phase}]] rising [expr {$b > $a}]]
    }
    if {[llength $crossings] == 0} {
        fail nocrossing "loop gain never crosses 0 dB between $first and $last Hz"
    }
    set worst {}
    foreach crossing $crossings {
        if {$worst eq "" || [dict get $crossing pm] < [dict get $worst pm]} {
            set worst $crossing
        }
    }

    # phase crossings of an odd multiple of 180 deg below 0 dB
    set gm {}
    set gmFrequency {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set pa [lindex $phases $k]
        set pb [lindex $phases $k+1]
        set low  [expr {min($pa, $pb)}]
        set high [expr {max($pa, $pb)}]
        for {set n [expr {int(ceil(($low - 180.0) / 360.0))}]} {180.0 + 360.0 * $n <= $high} {incr n} {
            set level [expr {180.0 + 360.0 * $n}]
            if {$pa == $level} continue
            set fraction [expr {($level - $pa) / ($pb - $pa)}]
            set a [lindex $magnitudes $k]
            set b [lindex $magnitudes $k+1]
            set magnitude [expr {$a + $fraction * ($b - $a)}]
            if {$magnitude >= 0.0} continue
            if {$gm eq "" || -$magnitude < $gm} {
                set gm [expr {-$magnitude}]
                set gmFrequency [expr {[lindex $frequencies $k] * pow([lindex $frequencies $k+1] / [lindex $frequencies $k], $fraction)}]
            }
        }
    }

    # encirclements of -1
    set turning 0.0
    set previous {}
    foreach value $values {
        lassign $value re im
        set angle [expr {atan2($im, 1.0 + $re) * 180.0 / $::loopgain::pi}]
        if {$previous ne ""} {
            set turning [expr {$turning + [wrap [expr {$angle - $previous}]]}]
        }
        set previous $angle
    }
    set encirclements [expr {round(2.0 * $turning / 360.0)}]
    if {$encirclements < 0} {
        fail unstable "Nyquist plot encircles -1 clockwise [expr {-$encirclements}] time(s), the closed loop is unstable"
    }

    dict create crossings $crossings encirclements $encirclements \
        dcDb [lindex $magnitudes 0] dcPhase [lindex $phases 0] pm [dict get $worst pm] \
        pmFrequency [dict get $worst frequency] gm $gm gmFrequency $gmFrequency \
        spot $spot spotDb [interpolate $frequencies $magnitudes $spot]
}

# ------------------------------------------------------------------------------
# one break from its two raw files
# ------------------------------------------------------------------------------

proc loopgain::fromFiles {voltageRun currentRun node source {spot 1e4}} {
    set first  [readAc $voltageRun]
    set second [readAc $currentRun]
    set frequencies [frequencies $first]
    if {$frequencies ne [frequencies $second]} {
        fail garbled "$voltageRun and $currentRun have different sweeps"
    }
    set current "i($source)"
    set voltage "v($node)"
    set t [tian [vector $first $voltage] [vector $first $current] \
                [vector $second $voltage] [vector $second $current]]
    margins $frequencies $t $spot
}
