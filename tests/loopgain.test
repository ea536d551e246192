# ==============================================================================
# loopgain.test            loop-gain reader, Tian formula and margins
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -tmpdir [file join $here cases]
configure {*}$argv
source [file join $here .. tcl loopgain.tcl]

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

proc polar {db degrees} {
    set modulus [expr {pow(10.0, $db / 20.0)}]
    set angle [expr {$degrees * $::pi / 180.0}]
    list [expr {$modulus * cos($angle)}] [expr {$modulus * sin($angle)}]
}

# A0 / product of (1 + j f / pole)
proc poles {frequencies gain args} {
    set result {}
    foreach f $frequencies {
        set t [list $gain 0.0]
        foreach pole $args {
            set t [loopgain::cdiv $t [list 1.0 [expr {$f / $pole}]]]
        }
        lappend result $t
    }
    return $result
}

# Both injection runs of a unilateral driver (open-circuit gain A, output
# resistance 0.5) into a receiver of input resistance 1, which give T.
proc injectionRuns {loop} {
    set zi {1.0 0.0}
    set zo {0.5 0.0}
    foreach t $loop {
        set a [loopgain::cdiv [loopgain::cmul $t [loopgain::cadd $zi $zo]] $zi]
        set s [loopgain::cadd [loopgain::cmul $zi [loopgain::cadd {1.0 0.0} $a]] $zo]
        lappend v1 [loopgain::cdiv $zi $s]
        lappend i1 [loopgain::cdiv {-1.0 0.0} $s]
        lappend v2 [loopgain::cdiv [loopgain::cmul $zi $zo] $s]
        lappend i2 [loopgain::cdiv [loopgain::cmul $zi [loopgain::cadd {1.0 0.0} $a]] $s]
    }
    list $v1 $i1 $v2 $i2
}

proc rawText {frequencies names columns} {
    set lines [list "Title: loopgain test case" "Date: none" "Plotname: AC Analysis" \
        "Flags: complex" "No. Variables: [expr {[llength $names] + 1}]" \
        "No. Points: [llength $frequencies]" "Variables:" "\t0\tfrequency\tfrequency grid=3"]
    set k 1
    foreach name $names {
        lappend lines "\t$k\t$name\tvoltage"
        incr k
    }
    lappend lines "Values:"
    for {set point 0} {$point < [llength $frequencies]} {incr point} {
        lappend lines [format " %d\t%.15e,0.000000000000000e+00" $point [lindex $frequencies $point]]
        foreach column $columns {
            lassign [lindex $column $point] re im
            lappend lines [format "\t%.15e,%.15e" $re $im]
        }
        lappend lines ""
    }
    join $lines \n
}

# Writes the two raw files of one break and returns their paths.
proc writeBreak {name frequencies loop} {
    lassign [injectionRuns $loop] v1 i1 v2 i2
    set names {v(x) i(vinj)}
    list [makeFile [rawText $frequencies $names [list $v1 $i1]] ${name}_v.raw] \
         [makeFile [rawText $frequencies $names [list $v2 $i2]] ${name}_i.raw]
}

proc measure {name frequencies loop} {
    lassign [writeBreak $name $frequencies $loop] voltageRun currentRun
    set result [loopgain::fromFiles $voltageRun $currentRun x vinj]
    removeFile ${name}_v.raw
    removeFile ${name}_i.raw
    return $result
}

# Magnitude and phase given by straight lines in log10 f between knots.
proc knotted {frequencies dbKnots phaseKnots} {
    set result {}
    foreach f $frequencies {
        set decade [expr {log10($f)}]
        lappend result [polar [lineAt $dbKnots $decade] [lineAt $phaseKnots $decade]]
    }
    return $result
}

proc lineAt {knots x} {
    foreach {x0 y0} [lrange $knots 0 end-2] {x1 y1} [lrange $knots 2 end] {
        if {$x1 eq ""} break
        if {$x <= $x1 + 1e-12} {
            return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
    }
    lindex $knots end
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc errorKind {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 1]
    }
    return "no error"
}

# ------------------------------------------------------------------------------
# two-pole loop
# ------------------------------------------------------------------------------
# A0 1000, poles at 1 kHz and 1 MHz. The crossing solves
# (1 + u/f1^2)(1 + u/f2^2) = A0^2 with u = f^2.

set f1 1e3
set f2 1e6
set a0 1000.0
set a [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
set b [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
set c [expr {1.0 - $a0 * $a0}]
set twoPoleFc [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
set twoPolePm [expr {180.0 - (atan($twoPoleFc / $f1) + atan($twoPoleFc / $f2)) * 180.0 / $pi}]
set twoPoleT10k [expr {20.0 * log10($a0 / sqrt((1 + 1e8 / ($f1 * $f1)) * (1 + 1e8 / ($f2 * $f2))))}]

# A failed measurement leaves an empty result, so each test below lists a miss.
if {[catch {measure twopole [grid 1.0 1e9 20] [poles [grid 1.0 1e9 20] $a0 $f1 $f2]} twoPole]} {
    set twoPole {}
}

test twopole-1 {phase margin of a two-pole loop} -body {
    near [dict get $twoPole pm] $twoPolePm 0.05
} -result 1

test twopole-2 {crossing frequency of a two-pole loop} -body {
    near [expr {[dict get $twoPole pmFrequency] / $twoPoleFc}] 1.0 1e-3
} -result 1

test twopole-3 {one crossing, falling, no gain margin} -body {
    list [llength [dict get $twoPole crossings]] \
         [dict get [lindex [dict get $twoPole crossings] 0] rising] [dict get $twoPole gm]
} -result {1 0 {}}

test twopole-4 {loop gain at 10 kHz} -body {
    near [dict get $twoPole spotDb] $twoPoleT10k 0.01
} -result 1

# ------------------------------------------------------------------------------
# three equal poles
# ------------------------------------------------------------------------------
# A0 4: -180 deg where f = sqrt(3) fp and |T| = A0/8, so the gain margin is
# 20 log10 2. |T| = 1 where (1 + x^2)^1.5 = 4. The grid is finer here because
# straight-line interpolation near three coincident poles is off by 0.1 deg
# at 20 points a decade.

if {[catch {measure threepole [grid 1e3 1e10 100] [poles [grid 1e3 1e10 100] 4.0 1e6 1e6 1e6]} threePole]} {
    set threePole {}
}

test threepole-1 {gain margin of three equal poles} -body {
    near [dict get $threePole gm] [expr {20.0 * log10(2.0)}] 0.01
} -result 1

test threepole-2 {phase-crossing frequency of three equal poles} -body {
    near [expr {[dict get $threePole gmFrequency] / (sqrt(3.0) * 1e6)}] 1.0 1e-3
} -result 1

test threepole-3 {phase margin of three equal poles} -body {
    set x [expr {sqrt(pow(4.0, 2.0 / 3.0) - 1.0)}]
    near [dict get $threePole pm] [expr {180.0 - 3.0 * atan($x) * 180.0 / $pi}] 0.05
} -result 1

# ------------------------------------------------------------------------------
# sign of the loop
# ------------------------------------------------------------------------------

test sign-1 {positive feedback at DC turns clockwise about -1 and fails} -body {
    errorKind {measure positive [grid 1.0 1e9 20] [poles [grid 1.0 1e9 20] -1000.0 1e3 1e6]}
} -result unstable

test sign-2 {inner right-half-plane pole: phase from -180 deg, one turn} -body {
    set frequencies [grid 1e-2 1e9 20]
    set loop {}
    foreach f $frequencies {
        lappend loop [loopgain::cdiv {-1000.0 0.0} [list 1.0 [expr {-$f / 10.0}]]]
    }
    set result [measure rhp $frequencies $loop]
    list [near [dict get $result pm] [expr {atan(sqrt(1000.0 * 1000.0 - 1.0)) * 180.0 / $pi}] 0.05] \
         [dict get $result encirclements]
} -result {1 1}

# ------------------------------------------------------------------------------
# gain shelf with three crossings
# ------------------------------------------------------------------------------
# Crossings at 10^3.5 Hz (falling), 10^4.5 Hz (rising) and 10^5.5 Hz
# (falling). The phase sets each margin exactly.

set shelfDb {0 70  3.5 0  4 -5  4.5 0  5 5  5.5 0  9 -70}
set shelfFrequencies [grid 1.0 1e9 20]

test shelf-1 {worst crossing first} -body {
    set phase {0 0  3 -140  4 -140  4.5 -100  5 -100  5.5 -120  6 -120  9 -270}
    set result [measure shelffirst $shelfFrequencies [knotted $shelfFrequencies $shelfDb $phase]]
    set margins {}
    foreach crossing [dict get $result crossings] {
        lappend margins [format %.2f [dict get $crossing pm]]
    }
    list $margins [format %.2f [dict get $result pm]] \
         [format %.3f [expr {log10([dict get $result pmFrequency])}]]
} -result {{40.00 80.00 60.00} 40.00 3.500}

test shelf-2 {worst crossing last} -body {
    set phase {0 0  3 -110  4 -110  4.5 -100  5 -100  5.5 -145  6 -145  9 -270}
    set result [measure shelflast $shelfFrequencies [knotted $shelfFrequencies $shelfDb $phase]]
    set margins {}
    foreach crossing [dict get $result crossings] {
        lappend margins [format %.2f [dict get $crossing pm]]
    }
    list $margins [format %.2f [dict get $result pm]] \
         [format %.3f [expr {log10([dict get $result pmFrequency])}]]
} -result {{70.00 80.00 35.00} 35.00 5.500}

test shelf-3 {rising crossing is flagged} -body {
    set phase {0 0  9 -100}
    set result [measure shelfflag $shelfFrequencies [knotted $shelfFrequencies $shelfDb $phase]]
    lmap crossing [dict get $result crossings] {dict get $crossing rising}
} -result {0 1 0}

# ------------------------------------------------------------------------------
# no crossing in the sweep
# ------------------------------------------------------------------------------

test range-1 {loop gain above 0 dB up to the last frequency fails} -body {
    errorKind {measure above [grid 1.0 1e3 20] [poles [grid 1.0 1e3 20] 1000.0 10.0]}
} -result range

test range-2 {loop gain below 0 dB everywhere fails} -body {
    errorKind {measure below [grid 1.0 1e9 20] [poles [grid 1.0 1e9 20] 0.5 1e3]}
} -result range

test range-3 {spot frequency outside the sweep fails} -body {
    set frequencies [grid 1e5 1e9 20]
    errorKind {loopgain::margins $frequencies [poles $frequencies 1000.0 1e5 1e8] 1e4}
} -result range

# ------------------------------------------------------------------------------
# broken raw files
# ------------------------------------------------------------------------------

test raw-1 {truncated raw file fails} -setup {
    lassign [writeBreak cut [grid 1.0 1e9 20] [poles [grid 1.0 1e9 20] 1000.0 1e3 1e6]] voltageRun currentRun
    set channel [open $voltageRun r]
    set text [read $channel]
    close $channel
    makeFile [string range $text 0 [expr {[string length $text] / 2}]] cut_v.raw
} -body {
    errorKind {loopgain::fromFiles $voltageRun $currentRun x vinj}
} -cleanup {
    removeFile cut_v.raw
    removeFile cut_i.raw
} -result truncated

test raw-2 {missing raw file fails} -body {
    errorKind {loopgain::readAc [file join [configure -tmpdir] absent_v.raw]}
} -result missing

test raw-3 {empty raw file fails} -setup {
    set path [makeFile "" empty_v.raw]
} -body {
    errorKind {loopgain::readAc $path}
} -cleanup {
    removeFile empty_v.raw
} -result empty

test raw-4 {non-numeric value fails} -setup {
    set text [rawText {1.0 10.0} {v(x)} {{{1.0 0.0} {0.5 -0.5}}}]
    set path [makeFile [string map {5.000000000000000e-01 0.5x} $text] garbled_v.raw]
} -body {
    errorKind {loopgain::readAc $path}
} -cleanup {
    removeFile garbled_v.raw
} -result garbled

test raw-5 {missing vector fails} -setup {
    lassign [writeBreak novector [grid 1.0 1e9 20] [poles [grid 1.0 1e9 20] 1000.0 1e3 1e6]] voltageRun currentRun
} -body {
    errorKind {loopgain::fromFiles $voltageRun $currentRun y vinj}
} -cleanup {
    removeFile novector_v.raw
    removeFile novector_i.raw
} -result vector

test raw-6 {reader returns every point and value} -setup {
    set path [makeFile [rawText {1.0 10.0} {v(x)} {{{1.0 0.0} {0.5 -0.5}}}] small_v.raw]
} -body {
    set plot [loopgain::readAc $path]
    list [loopgain::frequencies $plot] [loopgain::vector $plot V(X)]
} -cleanup {
    removeFile small_v.raw
} -result {{1.0 10.0} {{1.0 0.0} {0.5 -0.5}}}

# ------------------------------------------------------------------------------
# ngspice on a known loop
# ------------------------------------------------------------------------------
# tian_toy.sp: gm 1 mS pulls current from a, RO 1 MOhm and CO 1 pF on a,
# RIN 100 kOhm on b, RBC 10 kOhm from b to c, CC 1 pF on c. With the break
# closed, T = gm Z / (1 + s RBC CC), Z being everything on the joined node.

test toy-1 {Tian formula on ngspice runs matches the known return ratio} -constraints ngspice -setup {
    set folder [configure -tmpdir]
    set previous [pwd]
    cd $folder
    exec ngspice -b tian_toy.sp >@ stdout 2>@ stderr
    cd $previous
} -body {
    set first  [loopgain::readAc [file join $folder toy_v.raw]]
    set second [loopgain::readAc [file join $folder toy_i.raw]]
    set measured [loopgain::tian [loopgain::vector $first v(b)] [loopgain::vector $first i(vinj)] \
                                 [loopgain::vector $second v(b)] [loopgain::vector $second i(vinj)]]
    set worst 0.0
    foreach f [loopgain::frequencies $first] t $measured {
        set s [list 0.0 [expr {2.0 * $pi * $f}]]
        set y [loopgain::cadd [list [expr {1.0 / 1e6 + 1.0 / 1e5}] 0.0] \
                              [loopgain::cmul $s {1e-12 0.0}]]
        set branch [loopgain::cadd {1e4 0.0} [loopgain::cdiv {1.0 0.0} [loopgain::cmul $s {1e-12 0.0}]]]
        set y [loopgain::cadd $y [loopgain::cdiv {1.0 0.0} $branch]]
        set known [loopgain::cdiv {1e-3 0.0} \
            [loopgain::cmul $y [loopgain::cadd {1.0 0.0} [loopgain::cmul $s {1e-8 0.0}]]]]
        lassign [loopgain::csub $t $known] re im
        lassign $known kr ki
        set relative [expr {hypot($re, $im) / hypot($kr, $ki)}]
        if {$relative > $worst} {
            set worst $relative
        }
    }
    expr {$worst < 1e-6}
} -cleanup {
    file delete [file join $folder toy_v.raw] [file join $folder toy_i.raw]
} -result 1

cleanupTests
