# ==============================================================================
# loopgain.tcl             double-injection loop gain and its margins
# ==============================================================================

package require Tcl 8.6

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
# ngspice ASCII raw files
# ------------------------------------------------------------------------------

# Returns a list of plots. Each plot is a dict with the keys name, flags,
# vectors (names in file order) and data (name -> list of {re im}).
proc loopgain::readRaw {path} {
    if {![file isfile $path]} {
        fail missing "raw file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail empty "raw file is empty: $path"
    }

    set lines [split [string map {\r ""} $text] \n]
    set plots {}
    set index 0
    while {$index < [llength $lines]} {
        if {[string trim [lindex $lines $index]] eq ""} {
            incr index
            continue
        }
        lassign [ParsePlot $path $lines $index] plot index
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        fail garbled "no plot in raw file: $path"
    }
    return $plots
}

proc loopgain::ParsePlot {path lines index} {
    set header [dict create]

    # header
    set count [llength $lines]
    while {$index < $count} {
        set line [lindex $lines $index]
        incr index
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            fail garbled "$path: unexpected header line '$line'"
        }
        if {$key eq "Binary"} {
            fail garbled "$path: binary raw file, ASCII expected"
        }
        dict set header $key [string trim $value]
        if {$key eq "Variables" || $key eq "Values"} break
    }
    foreach key {Plotname Flags {No. Variables} {No. Points} Variables} {
        if {![dict exists $header $key]} {
            fail garbled "$path: header has no '$key' line"
        }
    }
    set variables [dict get $header {No. Variables}]
    set points    [dict get $header {No. Points}]
    if {![string is integer -strict $variables] || $variables < 1
            || ![string is integer -strict $points] || $points < 1} {
        fail garbled "$path: bad variable or point count"
    }
    set complex [expr {[lsearch -exact [dict get $header Flags] complex] >= 0}]

    # vector names
    set names {}
    for {set k 0} {$k < $variables} {incr k} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        incr index
        if {[llength $fields] < 3 || [lindex $fields 0] ne $k} {
            fail garbled "$path: bad entry for variable $k"
        }
        lappend names [string tolower [lindex $fields 1]]
    }
    if {[string trim [lindex $lines $index]] ne "Values:"} {
        fail garbled "$path: 'Values:' expected after the variables"
    }
    incr index

    # values
    set tokens {}
    set needed [expr {$points * ($variables + 1)}]
    while {$index < $count && [llength $tokens] < $needed} {
        set line [lindex $lines $index]
        if {[regexp {^[A-Za-z]} $line]} break
        lappend tokens {*}[regexp -all -inline {\S+} $line]
        incr index
    }
    if {[llength $tokens] != $needed} {
        fail truncated "$path: [llength $tokens] of $needed values present"
    }

    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] ne $point} {
            fail garbled "$path: point $point is out of sequence"
        }
        incr position
        foreach name $names {
            dict lappend data $name [ParseValue $path [lindex $tokens $position] $complex]
            incr position
        }
    }

    set plot [dict create name [dict get $header Plotname] \
        flags [dict get $header Flags] vectors $names data $data]
    return [list $plot $index]
}

proc loopgain::ParseValue {path token complex} {
    set parts [split $token ,]
    if {$complex} {
        if {[llength $parts] != 2} {
            fail garbled "$path: '$token' is not a complex value"
        }
    } elseif {[llength $parts] == 1} {
        lappend parts 0.0
    } else {
        fail garbled "$path: '$token' is not a real value"
    }
    foreach part $parts {
        if {![string is double -strict $part]} {
            fail garbled "$path: '$token' is not a number"
        }
    }
    lassign $parts re im
    return [list [expr {double($re)}] [expr {double($im)}]]
}

# The single AC plot of a file written by one ngspice 'write'.
proc loopgain::readAc {path} {
    set plots [readRaw $path]
    if {[llength $plots] != 1} {
        fail garbled "$path: [llength $plots] plots, one expected"
    }
    set plot [lindex $plots 0]
    if {[lindex [dict get $plot vectors] 0] ne "frequency"} {
        fail garbled "$path: not an AC plot"
    }
    return $plot
}

proc loopgain::vector {plot name} {
    set name [string tolower $name]
    if {![dict exists $plot data $name]} {
        fail vector "vector $name not in plot '[dict get $plot name]'"
    }
    return [dict get $plot data $name]
}

proc loopgain::frequencies {plot} {
    set result {}
    foreach value [vector $plot frequency] {
        lappend result [lindex $value 0]
    }
    return $result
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
