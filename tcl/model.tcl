# ==============================================================================
# model.tcl                fit and agreement measurements of the model
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] loopgain.tcl]

namespace eval model {
    variable pi        [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

# The error code is {MODEL kind}: fit, range, order or input.
proc model::fail {kind message} {
    return -code error -errorcode [list MODEL $kind] $message
}

proc model::CheckNumbers {what values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            fail input "$what holds '$value', not a number"
        }
    }
}

# Two lists of numbers of equal length, at least minimum long.
proc model::CheckPairs {xName xs yName ys minimum} {
    CheckNumbers $xName $xs
    CheckNumbers $yName $ys
    if {[llength $xs] < $minimum || [llength $xs] != [llength $ys]} {
        fail input "$xName and $yName differ in length or hold fewer than $minimum points"
    }
}

# ------------------------------------------------------------------------------
# raw-file access
# ------------------------------------------------------------------------------

# The real value of a one-point plot's vector, such as an operating point.
proc model::scalar {plot name} {
    set values [rawfile::vector $plot $name]
    if {[llength $values] != 1} {
        fail input "$name has [llength $values] points, one expected"
    }
    lindex $values 0 0
}

proc model::reals {plot name} {
    set result {}
    foreach value [rawfile::vector $plot $name] {
        lappend result [lindex $value 0]
    }
    return $result
}

# ------------------------------------------------------------------------------
# complex values
# ------------------------------------------------------------------------------

# Complex division of {re im} pairs, by loopgain.tcl.
proc model::cdiv {a b} {
    if {[catch {loopgain::cdiv $a $b} result]} {
        fail range $result
    }
    return $result
}

# The complex value at frequency f, interpolated on log f. f must lie inside
# the sweep.
proc model::at {frequencies values f} {
    CheckNumbers frequencies $frequencies
    CheckNumbers values [concat {*}$values]
    CheckNumbers frequency [list $f]
    set count [llength $frequencies]
    if {$count == 0 || $count != [llength $values]} {
        fail input "sweep and values differ in length"
    }
    if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
        fail range "$f Hz lies outside the sweep"
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set f1 [lindex $frequencies $k]
        set f2 [lindex $frequencies $k+1]
        if {$f2 <= $f1} {
            fail input "frequencies are not rising"
        }
        if {$f <= $f2} {
            set share [expr {log($f / $f1) / log($f2 / $f1)}]
            lassign [lindex $values $k] r1 i1
            lassign [lindex $values $k+1] r2 i2
            return [list [expr {$r1 + $share * ($r2 - $r1)}] [expr {$i1 + $share * ($i2 - $i1)}]]
        }
    }
    lindex $values end
}

# The value at time t of a waveform, interpolated linearly.
proc model::sample {times values t} {
    CheckWaveform $times $values
    CheckNumbers time [list $t]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        fail range "$t s lies outside the run"
    }
    set k 0
    while {[lindex $times $k+1] < $t} {
        incr k
    }
    set t1 [lindex $times $k]
    set t2 [lindex $times $k+1]
    set v1 [lindex $values $k]
    set v2 [lindex $values $k+1]
    if {$t2 == $t1} {
        return $v2
    }
    expr {$v1 + double($t - $t1) / ($t2 - $t1) * ($v2 - $v1)}
}

# ------------------------------------------------------------------------------
# fits
# ------------------------------------------------------------------------------

# Least-squares line y = a + b x. Returns {a b}.
proc model::line {xs ys} {
    CheckPairs x $xs y $ys 2
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set d [expr {$n * $sxx - $sx * $sx}]
    if {$d == 0.0} {
        fail fit "all x are equal"
    }
    set b [expr {($n * $sxy - $sx * $sy) / $d}]
    set a [expr {($sy - $b * $sx) / $n}]
    list $a $b
}

proc model::thermalVoltage {celsius} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($celsius + 273.15) / $charge}
}

# EKV current I = is ln^2(1 + exp((vsg - vt) / (2 n Ut))) through points
# {vsg current}. The slope factor and the specific current are searched on
# a grid, the threshold is their best mean, and the error is taken on
# log current so that 50 uA weighs as much as 10 mA. Returns a dict with
# is, vt, n and the worst relative current error.
proc model::ekv {vsgs currents celsius} {
    CheckNumbers vsg $vsgs
    CheckNumbers current $currents
    if {[llength $vsgs] < 3 || [llength $vsgs] != [llength $currents]} {
        fail input "an EKV fit needs three or more points"
    }
    foreach current $currents {
        if {$current <= 0.0} {
            fail input "EKV fit of a current that is not positive: $current"
        }
    }
    set ut [thermalVoltage $celsius]

    # coarse grid, then a fine one about its best
    set best [EkvSearch $vsgs $currents $ut 1.0 0.02 60 -5.0 0.05 80]
    set n0 [expr {[dict get $best n] - 0.02}]
    set s0 [expr {log10([dict get $best is]) - 0.05}]
    set best [EkvSearch $vsgs $currents $ut $n0 0.002 20 $s0 0.005 20]
    return $best
}

proc model::EkvSearch {vsgs currents ut nFirst nStep nSteps logFirst logStep logSteps} {
    set best {}
    for {set kn 0} {$kn <= $nSteps} {incr kn} {
        set n [expr {$nFirst + $nStep * $kn}]
        for {set ks 0} {$ks <= $logSteps} {incr ks} {
            set is [expr {pow(10.0, $logFirst + $logStep * $ks)}]
            # threshold that fits each point, then their mean
            set vts {}
            foreach vsg $vsgs current $currents {
                set root [expr {sqrt($current / $is)}]
                if {$root > 700.0} {
                    set inverse $root
                } else {
                    set inverse [expr {log(exp($root) - 1.0)}]
                }
                lappend vts [expr {$vsg - 2.0 * $n * $ut * $inverse}]
            }
            set vt [expr {[tcl::mathop::+ {*}$vts] / [llength $vts]}]
            set cost 0.0
            set worst 0.0
            foreach vsg $vsgs current $currents {
                set x [expr {($vsg - $vt) / (2.0 * $n * $ut)}]
                set fitted [expr {$is * pow(log(1.0 + exp($x)), 2)}]
                set error [expr {log($fitted / $current)}]
                set cost [expr {$cost + $error * $error}]
                if {abs($fitted / $current - 1.0) > $worst} {
                    set worst [expr {abs($fitted / $current - 1.0)}]
                }
            }
            if {$best eq "" || $cost < [dict get $best cost]} {
                set best [dict create is $is vt $vt n $n cost $cost worst $worst]
            }
        }
    }
    return $best
}

# Single-pole amplifier A = -gm / (go + j w C) read at frequency f from its
# complex gain. Returns {gmOverC goOverGm}: the unity-gain angular frequency
# and the inverse of the DC gain.
proc model::singlePole {frequencies gains f} {
    variable pi
    set inverse [cdiv {1.0 0.0} [at $frequencies $gains $f]]
    lassign $inverse re im
    if {$im >= 0.0} {
        fail fit "gain at $f Hz does not lag like an integrator"
    }
    list [expr {-2.0 * $pi * $f / $im}] [expr {-$re}]
}

# First-order lag g / (1 + j w tau) read from a complex value at f.
proc model::lag {value f} {
    variable pi
    CheckNumbers value [concat $value [list $f]]
    lassign $value re im
    if {$re <= 0.0} {
        fail fit "no lagging term at $f Hz"
    }
    expr {-$im / ($re * 2.0 * $pi * $f)}
}

# ------------------------------------------------------------------------------
# transient figures
# ------------------------------------------------------------------------------

# Lowest or highest value of a list. Returns {value index}; the first of
# equal values wins.
proc model::extreme {values which} {
    CheckNumbers values $values
    if {[llength $values] == 0} {
        fail input "no values"
    }
    if {$which ni {min max}} {
        fail input "extreme is min or max, not $which"
    }
    set index 0
    set best [lindex $values 0]
    set k 0
    foreach value $values {
        if {($which eq "min" && $value < $best) || ($which eq "max" && $value > $best)} {
            set best $value
            set index $k
        }
        incr k
    }
    list $best $index
}

# Undershoot of a load step: VOUT at the step's start less the lowest VOUT
# from there to tEnd, in volts. The value at the start is part of the window,
# so a step that only rises reads 0.
proc model::undershoot {times values tStep tEnd} {
    if {$tEnd <= $tStep} {
        fail order "the window ends ($tEnd s) before the step ($tStep s)"
    }
    set before [sample $times $values $tStep]
    set window [list $before]
    foreach t $times value $values {
        if {$t >= $tStep && $t <= $tEnd} {
            lappend window $value
        }
    }
    if {[llength $window] < 3} {
        fail range "fewer than two samples between $tStep s and $tEnd s"
    }
    expr {$before - [lindex [extreme $window min] 0]}
}

# Error of the model against the transistors, in percent of the latter.
proc model::errorPct {modelled measured} {
    CheckNumbers figures [list $modelled $measured]
    if {$measured == 0.0} {
        fail range "the transistors' figure is zero"
    }
    expr {abs(double($modelled) - $measured) / abs($measured) * 100.0}
}

# ------------------------------------------------------------------------------
# long records
# ------------------------------------------------------------------------------

proc model::CheckWaveform {times values} {
    CheckPairs time $times values $values 2
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $times $k] < [lindex $times $k-1]} {
            fail input "time is not rising"
        }
    }
}

# Time average of |value - target| over the whole waveform, by trapezoids.
proc model::averageError {times values target} {
    CheckWaveform $times $values
    set area 0.0
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] \
            v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * (abs($v1 - $target) + abs($v2 - $target)) * ($t2 - $t1)}]
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0.0} {
        fail range "the waveform spans no time"
    }
    expr {double($area) / $span}
}

# Time spent outside [low, high]. A step that crosses a limit is split where
# the straight line between its samples crosses it.
proc model::timeOutside {times values low high} {
    if {$high <= $low} {
        fail order "the window's top ($high) is not above its bottom ($low)"
    }
    CheckWaveform $times $values
    set total 0.0
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] \
            v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        set share [expr {[OutsideShare $v1 $v2 $high 1] + [OutsideShare $v1 $v2 $low -1]}]
        set total [expr {$total + $share * ($t2 - $t1)}]
    }
    return $total
}

# Share of a straight step from v1 to v2 that lies beyond a limit: above it
# for side 1, below it for side -1.
proc model::OutsideShare {v1 v2 limit side} {
    set a [expr {$side * ($v1 - $limit)}]
    set b [expr {$side * ($v2 - $limit)}]
    if {$a <= 0.0 && $b <= 0.0} {
        return 0.0
    }
    if {$a >= 0.0 && $b >= 0.0} {
        return 1.0
    }
    expr {double(max($a, $b)) / abs($a - $b)}
}
