# ==============================================================================
# model.test               fit and agreement measurements of the model
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -tmpdir [file join $here cases]
configure {*}$argv
source [file join $here .. tcl model.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

set pi [expr {acos(-1.0)}]

proc grid {first last perDecade} {
    set result {}
    set steps [expr {round(log10($last / $first) * $perDecade)}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend result [expr {$first * pow(10.0, double($k) / $perDecade)}]
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc nearRelative {value expected fraction} {
    expr {abs($value / $expected - 1.0) <= $fraction}
}

proc errorKind {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 1]
    }
    return "no error"
}

# Runs a deck of tests/cases in that folder, where it writes its raw file.
proc runDeck {deck} {
    set previous [pwd]
    cd [configure -tmpdir]
    try {
        exec ngspice -b $deck 2>@1
    } finally {
        cd $previous
    }
}

# ------------------------------------------------------------------------------
# raw-file access
# ------------------------------------------------------------------------------

set opPlot [dict create name "Operating Point" flags real vectors {i(ipass) v(out)} \
    data {i(ipass) {{2.5e-3 0.0}} v(out) {{1.2 0.0} {1.1 0.0}}}]

test scalar-1 {one-point vector gives its real value} -body {
    model::scalar $opPlot I(IPASS)
} -result 2.5e-3

test scalar-2 {vector of two points fails} -body {
    errorKind {model::scalar $opPlot v(out)}
} -result input

test scalar-3 {absent vector fails} -body {
    errorKind {model::scalar $opPlot i(ihold)}
} -result vector

test reals-1 {real parts of every point} -body {
    model::reals $opPlot v(out)
} -result {1.2 1.1}

# ------------------------------------------------------------------------------
# complex division
# ------------------------------------------------------------------------------

test cdiv-1 {(1 + 2j) / (3 + 4j)} -body {
    lmap part [model::cdiv {1.0 2.0} {3.0 4.0}] {format %.6f $part}
} -result {0.440000 0.080000}

test cdiv-2 {division by zero fails} -body {
    errorKind {model::cdiv {1.0 0.0} {0.0 0.0}}
} -result range

# ------------------------------------------------------------------------------
# interpolation
# ------------------------------------------------------------------------------

test at-1 {halfway on log f between two decades} -body {
    lmap part [model::at {10.0 1000.0} {{0.0 0.0} {2.0 4.0}} 100.0] {format %.6f $part}
} -result {1.000000 2.000000}

test at-2 {second segment of three points} -body {
    set f [expr {10.0 * sqrt(10.0)}]
    lmap part [model::at {1.0 10.0 100.0} {{0.0 0.0} {1.0 -1.0} {3.0 -5.0}} $f] {format %.6f $part}
} -result {2.000000 -3.000000}

test at-3 {end points give the end values} -body {
    set values {{0.5 -0.5} {1.0 -1.0} {3.0 -5.0}}
    list [model::at {1.0 10.0 100.0} $values 1.0] [model::at {1.0 10.0 100.0} $values 100.0]
} -result {{0.5 -0.5} {3.0 -5.0}}

test at-4 {frequency outside the sweep fails on both sides} -body {
    set values {{0.0 0.0} {1.0 0.0}}
    list [errorKind {model::at {10.0 100.0} $values 9.0}] \
         [errorKind {model::at {10.0 100.0} $values 101.0}]
} -result {range range}

test at-5 {falling or repeated frequencies fail} -body {
    set values {{0.0 0.0} {1.0 0.0} {2.0 0.0}}
    list [errorKind {model::at {10.0 5.0 100.0} $values 50.0}] \
         [errorKind {model::at {10.0 10.0 100.0} $values 50.0}]
} -result {input input}

test at-6 {lengths differ or frequency is not a number} -body {
    list [errorKind {model::at {10.0 100.0} {{0.0 0.0}} 50.0}] \
         [errorKind {model::at {10.0 1e2x} {{0.0 0.0} {1.0 0.0}} 50.0}]
} -result {input input}

test at-7 {value that is not a number fails} -body {
    errorKind {model::at {10.0 100.0} {{0.0 0.0} {1.0 0.5x}} 50.0}
} -result input

test sample-1 {linear in time between samples} -body {
    set times {0.0 1e-6 2e-6}
    set values {1.2 1.0 1.1}
    list [format %.6f [model::sample $times $values 0.25e-6]] \
         [format %.6f [model::sample $times $values 1.5e-6]]
} -result {1.150000 1.050000}

test sample-2 {integer times and values} -body {
    list [format %.6f [model::sample {0 3} {0 1} 1]] \
         [format %.6f [model::sample {0 2 4} {0 1 3} 3]]
} -result {0.333333 2.000000}

test sample-3 {end points give the end values} -body {
    set times {0.0 1e-6 2e-6}
    set values {1.2 1.0 1.1}
    list [model::sample $times $values 0.0] [model::sample $times $values 2e-6]
} -result {1.2 1.1}

test sample-4 {time outside the run fails on both sides} -body {
    list [errorKind {model::sample {0.0 1.0} {1.2 1.2} -0.1}] \
         [errorKind {model::sample {0.0 1.0} {1.2 1.2} 1.1}]
} -result {range range}

test sample-5 {falling time fails} -body {
    errorKind {model::sample {0.0 2.0 1.0 3.0} {1.2 1.2 1.2 1.2} 2.5}
} -result input

test sample-6 {one sample or lengths that differ fail} -body {
    list [errorKind {model::sample {0.0} {1.2} 0.0}] \
         [errorKind {model::sample {0.0 1.0 2.0} {1.2 1.2} 0.5}]
} -result {input input}

test sample-7 {value that is not a number fails} -body {
    errorKind {model::sample {0.0 1.0 2.0} {1.2 1.1x 1.2} 0.5}
} -result input

test sample-8 {time that is not a number fails} -body {
    errorKind {model::sample {0.0 1.0 2.0x} {1.2 1.1 1.2} 0.5}
} -result input

# ------------------------------------------------------------------------------
# least-squares line
# ------------------------------------------------------------------------------

test line-1 {exact y = 3 - 2x} -body {
    lmap part [model::line {0 1 2 3 4} {3 1 -1 -3 -5}] {format %.9f $part}
} -result {3.000000000 -2.000000000}

test line-2 {rising line on unsorted currents} -body {
    set xs {5e-3 1e-3 10e-3 2e-3}
    set ys [lmap x $xs {expr {2e-6 + 4e-3 * $x}}]
    lassign [model::line $xs $ys] a b
    list [near $a 2e-6 1e-12] [nearRelative $b 4e-3 1e-9]
} -result {1 1}

test line-3 {all x equal fails} -body {
    errorKind {model::line {1.0 1.0 1.0} {1.0 2.0 3.0}}
} -result fit

test line-4 {lengths that differ or one point fail} -body {
    list [errorKind {model::line {0 1 2} {3 1}}] [errorKind {model::line {1} {1}}]
} -result {input input}

test line-5 {non-number in x or y fails} -body {
    list [errorKind {model::line {0 1 two} {3 1 -1}}] [errorKind {model::line {0 1 2} {3 {} -1}}]
} -result {input input}

# ------------------------------------------------------------------------------
# EKV fit
# ------------------------------------------------------------------------------

test thermal-1 {thermal voltage at 27 C and 0 C} -body {
    list [near [model::thermalVoltage 27] 25.8649e-3 1e-7] \
         [near [model::thermalVoltage 0] 23.5382e-3 1e-7]
} -result {1 1}

# is 0.3 mA, VT 0.58 V, n 1.35 at 27 C, VSG chosen for 50 uA to 10 mA
set ekvCurrents {50e-6 100e-6 200e-6 500e-6 1e-3 2e-3 5e-3 10e-3}
set ekvVsgs {}
foreach current $ekvCurrents {
    set x [expr {log(exp(sqrt($current / 3e-4)) - 1.0)}]
    lappend ekvVsgs [expr {0.58 + 2.0 * 1.35 * [model::thermalVoltage 27] * $x}]
}

test ekv-1 {known EKV parameters are recovered} -body {
    set fit [model::ekv $ekvVsgs $ekvCurrents 27]
    list [near [dict get $fit vt] 0.58 2e-3] [near [dict get $fit n] 1.35 0.02] \
         [nearRelative [dict get $fit is] 3e-4 0.05] [expr {[dict get $fit worst] < 0.01}]
} -result {1 1 1 1}

test ekv-2 {zero or negative current fails} -body {
    list [errorKind {model::ekv {0.6 0.7 0.8} {1e-4 0.0 1e-3} 27}] \
         [errorKind {model::ekv {0.6 0.7 0.8} {1e-4 -5e-4 1e-3} 27}]
} -result {input input}

test ekv-3 {two points fail} -body {
    errorKind {model::ekv {0.6 0.8} {1e-4 1e-3} 27}
} -result input

test ekv-4 {lengths that differ or a non-number fail} -body {
    list [errorKind {model::ekv {0.6 0.7 0.8} {1e-4 1e-3} 27}] \
         [errorKind {model::ekv {0.6 0.7 0.8} {1e-4 5e-4 1mA} 27}]
} -result {input input}

# ------------------------------------------------------------------------------
# single-pole amplifier
# ------------------------------------------------------------------------------
# gm 30 uS, go 0.1 uS, C 10 pF. EAO follows VFB in phase, so the bench negates
# the measured gain gm / (go + j w C) before the fit, and so do these tests.

set poleFrequencies [grid 1e3 1e7 20]
set poleMeasured {}
set poleGains {}
foreach f $poleFrequencies {
    set gain [model::cdiv {30e-6 0.0} [list 1e-7 [expr {2.0 * $pi * $f * 10e-12}]]]
    lappend poleMeasured $gain
    lappend poleGains [list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]]
}

test pole-1 {gm over C and go over gm at 100 kHz} -body {
    lassign [model::singlePole $poleFrequencies $poleGains 1e5] gmOverC goOverGm
    list [nearRelative $gmOverC [expr {30e-6 / 10e-12}] 0.005] \
         [nearRelative $goOverGm [expr {1e-7 / 30e-6}] 0.01]
} -result {1 1}

test pole-2 {leading response fails} -body {
    errorKind {model::singlePole $poleFrequencies $poleMeasured 1e5}
} -result fit

test pole-3 {frequency outside the sweep fails} -body {
    list [errorKind {model::singlePole $poleFrequencies $poleGains 500.0}] \
         [errorKind {model::singlePole $poleFrequencies $poleGains 2e7}]
} -result {range range}

test pole-4 {frequency that is not a number fails} -body {
    set frequencies [lreplace $poleFrequencies 3 3 1.4kHz]
    errorKind {model::singlePole $frequencies $poleGains 1e5}
} -result input

# ------------------------------------------------------------------------------
# first-order lag
# ------------------------------------------------------------------------------

proc lagValue {gain tau f} {
    model::cdiv [list $gain 0.0] [list 1.0 [expr {2.0 * $::pi * $f * $tau}]]
}

test lag-1 {15 ns at 3 MHz} -body {
    nearRelative [model::lag [lagValue 2e-3 15e-9 3e6] 3e6] 15e-9 0.001
} -result 1

test lag-2 {lead gives a negative time constant} -body {
    set lead [model::cdiv {2e-3 0.0} [list 1.0 [expr {-2.0 * $pi * 3e6 * 15e-9}]]]
    nearRelative [model::lag $lead 3e6] -15e-9 0.001
} -result 1

test lag-3 {zero or negative real part fails} -body {
    list [errorKind {model::lag {0.0 -1e-3} 3e6}] [errorKind {model::lag {-1e-3 -1e-3} 3e6}]
} -result {fit fit}

test lag-4 {value that is not a number fails} -body {
    errorKind {model::lag {2e-3x -1e-3} 3e6}
} -result input

# ------------------------------------------------------------------------------
# extremes
# ------------------------------------------------------------------------------

test extreme-1 {minimum and maximum} -body {
    list [model::extreme {1.0 3.0 2.0} min] [model::extreme {1.0 3.0 2.0} max]
} -result {{1.0 0} {3.0 1}}

test extreme-2 {minimum and maximum, reversed} -body {
    list [model::extreme {2.0 3.0 1.0} min] [model::extreme {2.0 3.0 1.0} max]
} -result {{1.0 2} {3.0 1}}

test extreme-3 {first of equal values wins} -body {
    list [model::extreme {3.0 1.0 3.0 1.0} min] [model::extreme {3.0 1.0 3.0 1.0} max]
} -result {{1.0 1} {3.0 0}}

test extreme-4 {negative values} -body {
    list [model::extreme {-1.0 -3.0 -2.0} min] [model::extreme {-1.0 -3.0 -2.0} max]
} -result {{-3.0 1} {-1.0 0}}

test extreme-5 {no values, a non-number or an unknown kind fails} -body {
    list [errorKind {model::extreme {} min}] [errorKind {model::extreme {1.0 NaN} max}] \
         [errorKind {model::extreme {1.0 2.0} mean}]
} -result {input input input}

# ------------------------------------------------------------------------------
# undershoot
# ------------------------------------------------------------------------------

set underTimes {0.0 1e-6 2e-6 3e-6 4e-6 5e-6}

test under-1 {dip from 1.2 V to 1.17 V} -body {
    format %.4f [model::undershoot $underTimes {1.2 1.2 1.18 1.17 1.19 1.2} 1e-6 5e-6]
} -result 0.0300

test under-2 {dip before the step is not counted} -body {
    format %.4f [model::undershoot $underTimes {1.2 1.1 1.2 1.2 1.17 1.2} 2e-6 5e-6]
} -result 0.0300

test under-3 {dip after the window is not counted} -body {
    format %.4f [model::undershoot $underTimes {1.2 1.2 1.18 1.17 1.1 1.2} 1e-6 3e-6]
} -result 0.0300

test under-4 {step between samples starts from the interpolated value} -body {
    format %.4f [model::undershoot $underTimes {1.2 1.2 1.19 1.17 1.2 1.2} 1.5e-6 5e-6]
} -result 0.0250

# The value at the step is part of the window, so a rise reads 0 whether the
# step falls on a sample or between two.
test under-5 {rise instead of a dip} -body {
    set values {1.2 1.2 1.22 1.23 1.21 1.2}
    list [format %.4f [model::undershoot $underTimes $values 1e-6 5e-6]] \
         [format %.4f [model::undershoot $underTimes $values 1.5e-6 3.5e-6]]
} -result {0.0000 0.0000}

test under-6 {window ending at or before the step fails} -body {
    set values {1.2 1.2 1.18 1.17 1.19 1.2}
    list [errorKind {model::undershoot $underTimes $values 2e-6 2e-6}] \
         [errorKind {model::undershoot $underTimes $values 2e-6 1e-6}]
} -result {order order}

test under-7 {window holding fewer than two samples fails} -body {
    set values {1.2 1.2 1.18 1.17 1.19 1.2}
    list [errorKind {model::undershoot $underTimes $values 1.2e-6 1.8e-6}] \
         [errorKind {model::undershoot $underTimes $values 2e-6 2.5e-6}]
} -result {range range}

test under-8 {step outside the run fails} -body {
    errorKind {model::undershoot $underTimes {1.2 1.2 1.18 1.17 1.19 1.2} 6e-6 7e-6}
} -result range

test under-9 {non-number inside the window fails} -body {
    errorKind {model::undershoot $underTimes {1.2 1.2 1.18 low 1.19 1.2} 1e-6 5e-6}
} -result input

test under-10 {non-number at the step fails} -body {
    errorKind {model::undershoot $underTimes {1.2 high 1.18 1.17 1.19 1.2} 1e-6 5e-6}
} -result input

# ------------------------------------------------------------------------------
# model error
# ------------------------------------------------------------------------------

test pct-1 {error is taken in percent of the transistors' figure} -body {
    list [format %.6f [model::errorPct 26 25]] [format %.6f [model::errorPct 25 26]]
} -result {4.000000 3.846154}

test pct-2 {negative figures} -body {
    list [format %.6f [model::errorPct -26.0 -25.0]] [format %.6f [model::errorPct 1 3]]
} -result {4.000000 66.666667}

test pct-3 {zero transistors' figure fails} -body {
    errorKind {model::errorPct 1.0 0.0}
} -result range

test pct-4 {non-number fails} -body {
    list [errorKind {model::errorPct 26mV 25}] [errorKind {model::errorPct 26 {}}]
} -result {input input}

# ------------------------------------------------------------------------------
# average error
# ------------------------------------------------------------------------------

test average-1 {constant offset above and below the target} -body {
    set times {0.0 1e-3 2e-3 3e-3}
    list [format %.6f [model::averageError $times {1.25 1.25 1.25 1.25} 1.2]] \
         [format %.6f [model::averageError $times {1.15 1.15 1.15 1.15} 1.2]]
} -result {0.050000 0.050000}

test average-2 {triangle and uneven steps} -body {
    list [format %.6f [model::averageError {0.0 1e-3 2e-3} {1.2 1.3 1.2} 1.2]] \
         [format %.6f [model::averageError {0.0 1e-3 4e-3} {1.2 1.0 1.0} 1.2]]
} -result {0.050000 0.175000}

test average-3 {integer times and values} -body {
    format %.6f [model::averageError {0 1 2} {0 1 1} 0]
} -result 0.750000

test average-4 {one point, lengths that differ or falling time fail} -body {
    list [errorKind {model::averageError {0.0} {1.2} 1.2}] \
         [errorKind {model::averageError {0.0 1.0} {1.2} 1.2}] \
         [errorKind {model::averageError {0.0 2.0 1.0} {1.2 1.2 1.2} 1.2}]
} -result {input input input}

test average-5 {non-number fails} -body {
    list [errorKind {model::averageError {0.0 1.0} {1.2 1.2V} 1.2}] \
         [errorKind {model::averageError {0.0 1ms} {1.2 1.2} 1.2}]
} -result {input input}

test average-6 {waveform spanning no time fails} -body {
    errorKind {model::averageError {1.0 1.0} {1.2 1.3} 1.2}
} -result range

# ------------------------------------------------------------------------------
# time outside a window
# ------------------------------------------------------------------------------

test outside-1 {crossing the top mid-step counts the share above} -body {
    format %.6f [model::timeOutside {0 1 2 3} {0 2 2 0} -1 1]
} -result 2.000000

test outside-2 {crossing the bottom mid-step counts the share below} -body {
    format %.6f [model::timeOutside {0 1 2 3} {0 -2 -2 0} -1 1]
} -result 2.000000

test outside-3 {both sides in one waveform add} -body {
    format %.6f [model::timeOutside {0 1 2 3 4} {0 3 0 -2 0} -1 1]
} -result 2.333333

test outside-4 {one step across both limits} -body {
    format %.6f [model::timeOutside {0.0 1.0} {2.0 -2.0} -1.0 1.0]
} -result 0.500000

test outside-5 {waveform inside or on the limits} -body {
    list [model::timeOutside {0 1 2} {0.5 -0.5 1.0} -1 1] [model::timeOutside {0 1} {1 -1} -1 1]
} -result {0.0 0.0}

test outside-6 {top at or below the bottom fails} -body {
    list [errorKind {model::timeOutside {0 1} {0 0} 1 1}] \
         [errorKind {model::timeOutside {0 1} {0 0} 1 -1}]
} -result {order order}

test outside-7 {one point, lengths that differ or falling time fail} -body {
    list [errorKind {model::timeOutside {0} {0} -1 1}] \
         [errorKind {model::timeOutside {0 1 2} {0 0} -1 1}] \
         [errorKind {model::timeOutside {0 2 1} {0 0 0} -1 1}]
} -result {input input input}

test outside-8 {non-number fails} -body {
    list [errorKind {model::timeOutside {0 1} {0 x} -1 1}] \
         [errorKind {model::timeOutside {0 t} {0 0} -1 1}]
} -result {input input}

# ------------------------------------------------------------------------------
# ngspice on a known step
# ------------------------------------------------------------------------------
# rc_step.sp: RS 10 Ohm from 1.2 V onto CL 100 nF, 3 mA load from 1 us. The
# dip t after the step is I RS (1 - exp(-t / (RS CL))).

test step-1 {undershoot of an ngspice run matches the RC step} -constraints ngspice -setup {
    runDeck rc_step.sp
} -body {
    set plot [lindex [rawfile::readRaw [file join [configure -tmpdir] rc_step.raw]] 0]
    set dip [model::undershoot [model::reals $plot time] [model::reals $plot v(out)] 1e-6 4e-6]
    nearRelative $dip [expr {3e-3 * 10.0 * (1.0 - exp(-3e-6 / (10.0 * 100e-9)))}] 0.005
} -cleanup {
    file delete [file join [configure -tmpdir] rc_step.raw]
} -result 1

test step-2 {ngspice raw file cut short fails} -constraints ngspice -setup {
    runDeck rc_step.sp
    set channel [open [file join [configure -tmpdir] rc_step.raw] r]
    set text [read $channel]
    close $channel
    set path [makeFile [string range $text 0 [expr {[string length $text] / 2}]] rc_step_cut.raw]
} -body {
    errorKind {rawfile::readRaw $path}
} -cleanup {
    file delete [file join [configure -tmpdir] rc_step.raw]
    removeFile rc_step_cut.raw
} -result truncated

cleanupTests
