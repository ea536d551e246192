# ==============================================================================
# loadstep.test            load-step undershoot, settling and post script
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -tmpdir [file join $here cases]
configure {*}$argv
source [file join $here .. tcl loadstep.tcl]

set post [file join $here .. tcl loadstep_post.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc us {times} {
    lmap t $times {expr {$t / 1e6}}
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

# Settling and undershoot with the bench's windows, in us and mV.
proc settleUs {times values} {
    format %.4f [expr {[loadstep::settling [us $times] $values 14e-6 30e-6 26e-6 30e-6 0.01] * 1e6}]
}

proc undershootMv {times values} {
    format %.3f [expr {[loadstep::undershoot [us $times] $values 14e-6 38e-6] * 1e3}]
}

# A transient plot as ngspice writes it with set filetype=ascii, times in us.
# The point count of the header defaults to the points given.
proc rawText {times values {declared ""}} {
    if {$declared eq ""} {
        set declared [llength $times]
    }
    set lines [list "Title: loadstep test case" "Date: none" "Plotname: Transient Analysis" \
        "Flags: real" "No. Variables: 2" "No. Points: $declared" "Variables:" \
        "\t0\ttime\ttime" "\t1\tv(vout)\tvoltage" "Values:"]
    set index 0
    foreach t [us $times] value $values {
        lappend lines [format " %d\t%.15e" $index $t] [format "\t%.15e" $value] ""
        incr index
    }
    join $lines \n
}

# Runs the post script with SIGNOFF_DIR set to a folder, or unset for "".
# Returns its exit code, its standard output and its standard error.
proc runPost {folder} {
    set outputFile [file join [configure -tmpdir] post_stdout.txt]
    set errorFile  [file join [configure -tmpdir] post_stderr.txt]
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    try {
        set code 0
        if {[catch {exec [info nameofexecutable] $::post > $outputFile 2> $errorFile} message options]} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    set result [list $code]
    foreach path [list $outputFile $errorFile] {
        set channel [open $path r]
        lappend result [string trim [read $channel]]
        close $channel
        file delete $path
    }
    return $result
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

proc figureLines {text} {
    lsearch -all -inline -regexp [split $text \n] {=}
}

# ------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------

# Waveforms of tests/cases/loadstep_steps.txt as name -> {times values}.
proc readSteps {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set steps [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name row
        dict set steps $name $row [lrange $fields 2 end]
    }
    dict map {name rows} $steps {
        if {[llength [dict get $rows time]] != [llength [dict get $rows vout]]} {
            error "$path: $name has rows of unequal length"
        }
        list [dict get $rows time] [dict get $rows vout]
    }
}

set steps [readSteps [file join [configure -tmpdir] loadstep_steps.txt]]

proc times {name} {
    lindex [dict get $::steps $name] 0
}

proc values {name} {
    lindex [dict get $::steps $name] 1
}

proc settleOf {name} {
    settleUs [times $name] [values $name]
}

proc undershootOf {name} {
    undershootMv [times $name] [values $name]
}

proc rawOf {name {declared ""}} {
    rawText [times $name] [values $name] $declared
}

# ------------------------------------------------------------------------------
# sample and mean
# ------------------------------------------------------------------------------

test sample-1 {value between samples is interpolated} -body {
    list [loadstep::sample {0 1 3} {1.0 2.0 1.0} 0.5] \
         [loadstep::sample {0 1 3} {1.0 2.0 1.0} 2.0] \
         [loadstep::sample {0 1 3} {1.0 2.0 1.0} 3]
} -result {1.5 1.5 1.0}

test sample-2 {instant outside the run fails} -body {
    list [errorKind {loadstep::sample {0 1 3} {1.0 2.0 1.0} -0.1}] \
         [errorKind {loadstep::sample {0 1 3} {1.0 2.0 1.0} 3.5}]
} -result {range range}

test mean-1 {mean of a ramp over a window between samples} -body {
    loadstep::mean {0 1 2 3 4} {0.0 1.0 2.0 3.0 4.0} 0.5 2.5
} -result 1.5

test mean-2 {mean weighs unequal steps by their length} -body {
    format %.6f [loadstep::mean {0 1 4} {1.0 1.0 2.0} 0 4]
} -result 1.375000

test mean-3 {window outside the run or reversed fails} -body {
    list [errorKind {loadstep::mean {0 1 2} {1 1 1} 0.5 2.5}] \
         [errorKind {loadstep::mean {0 1 2} {1 1 1} 1.5 0.5}] \
         [errorKind {loadstep::mean {0 1 2} {1 1 1} 1 1}]
} -result {range order order}

# ------------------------------------------------------------------------------
# lowest and undershoot
# ------------------------------------------------------------------------------

test lowest-1 {deeper dip wins in either order} -body {
    list [loadstep::lowest {0 1 2 3 4} {1.2 1.17 1.2 1.18 1.2} 0 4] \
         [loadstep::lowest {0 1 2 3 4} {1.2 1.18 1.2 1.17 1.2} 0 4]
} -result {{1.17 1} {1.17 3}}

test lowest-2 {earliest of equal values wins} -body {
    loadstep::lowest {0 1 2 3 4} {1.2 1.17 1.2 1.17 1.2} 0 4
} -result {1.17 1}

test lowest-3 {window ends on a falling step} -body {
    lassign [loadstep::lowest {0 1 2} {1.2 1.0 1.2} 0.2 0.8] value time
    list [format %.4f $value] $time
} -result {1.0400 0.8}

test undershoot-1 {known step reads 30 mV} -body {
    undershootOf known
} -result 30.000

test undershoot-2 {deeper dip counts in either order} -body {
    list [undershootOf below_then_above] [undershootOf above_then_below]
} -result {30.000 25.000}

test undershoot-3 {dip after the step's own value, between samples} -body {
    undershootOf step_between
} -result 10.000

test undershoot-4 {VOUT that only rises reads 0} -body {
    undershootOf rising
} -result 0.000

test undershoot-5 {run that stops before the window's end fails} -body {
    errorKind {undershootOf short}
} -result range

# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------

test settling-1 {known step settles 1 us after the step} -body {
    settleOf known
} -result 1.0000

test settling-2 {band left twice, below first: the last exit counts} -body {
    settleOf below_then_above
} -result 3.0000

test settling-3 {band left twice, above first: the last exit counts} -body {
    settleOf above_then_below
} -result 3.0000

test settling-4 {VOUT still outside at the plateau's end reads 16 us} -body {
    settleOf drift
} -result 16.0000

# With no sample at 30 us, VOUT between 29 us and 31 us is outside at 30 us.
test settling-5 {plateau's end between samples is checked} -body {
    settleOf end_between
} -result 16.0000

test settling-6 {VOUT that never leaves the band reads 0} -body {
    settleOf quiet
} -result 0.0000

test settling-7 {VOUT outside at the step alone reads 0} -body {
    settleOf step_only
} -result 0.0000

test settling-8 {exit is the last sample outside, not the band's crossing} -body {
    settleOf one_sample
} -result 1.0000

test settling-9 {plateau or final window outside the run fails} -body {
    set times [us [times short]]
    list [errorKind {loadstep::settling $times [values short] 14e-6 32e-6 20e-6 24e-6 0.01}] \
         [errorKind {loadstep::settling $times [values short] 14e-6 30e-6 26e-6 32e-6 0.01}]
} -result {range range}

test settling-10 {reversed plateau and bad tolerance fail} -body {
    set times [us [times known]]
    set values [values known]
    list [errorKind {loadstep::settling $times $values 30e-6 14e-6 26e-6 30e-6 0.01}] \
         [errorKind {loadstep::settling $times $values 14e-6 30e-6 26e-6 30e-6 0}] \
         [errorKind {loadstep::settling $times $values 14e-6 30e-6 26e-6 30e-6 x}]
} -result {order input input}

test settling-11 {malformed waveforms fail} -body {
    list [errorKind {settleUs {0 14 30 38} {1.2 1.2 1.2}}] \
         [errorKind {settleUs {0 14 30 20 38} {1.2 1.2 1.2 1.2 1.2}}] \
         [errorKind {settleUs {0 14 30 38} {1.2 NaN 1.2 1.2}}] \
         [errorKind {settleUs {0 14 30 38} {1.2 1.2 low 1.2}}] \
         [errorKind {settleUs {38} {1.2}}]
} -result {input input input input input}

# ------------------------------------------------------------------------------
# raw files
# ------------------------------------------------------------------------------

test file-1 {time and VOUT from a raw file} -setup {
    set path [makeFile [rawText {0 14 38} {1.2 1.19 1.18}] step.raw]
} -body {
    lassign [loadstep::waveform $path V(VOUT)] times values
    list [lmap t $times {format %.3g $t}] $values
} -cleanup {
    removeFile step.raw
} -result {{0 1.4e-05 3.8e-05} {1.2 1.19 1.18}}

test file-2 {truncated raw files fail} -setup {
    set short [makeFile [rawOf known 12] short.raw]
    set text [rawOf known]
    set cut [makeFile [string range $text 0 [expr {[string length $text] * 2 / 3}]] cut.raw]
} -body {
    list [errorKind {loadstep::waveform $short v(vout)}] \
         [errorKind {loadstep::waveform $cut v(vout)}]
} -cleanup {
    removeFile short.raw
    removeFile cut.raw
} -result {truncated truncated}

test file-3 {missing file, AC plot and absent node fail} -setup {
    set text [string map {"Transient Analysis" "AC Analysis" "\ttime\ttime" "\tfrequency\tfrequency"} \
        [rawText {1 2} {1.2 1.2}]]
    set ac [makeFile $text ac.raw]
    set tran [makeFile [rawText {0 38} {1.2 1.2}] tran.raw]
} -body {
    list [errorKind {loadstep::waveform [file join [configure -tmpdir] absent.raw] v(vout)}] \
         [errorKind {loadstep::waveform $ac v(vout)}] \
         [errorKind {loadstep::waveform $tran v(vin)}]
} -cleanup {
    removeFile ac.raw
    removeFile tran.raw
} -result {missing garbled vector}

test file-4 {two plots in one file fail} -setup {
    set text [rawOf known]
    set path [makeFile "$text\n$text" two.raw]
} -body {
    errorKind {loadstep::waveform $path v(vout)}
} -cleanup {
    removeFile two.raw
} -result garbled

# ------------------------------------------------------------------------------
# post script
# ------------------------------------------------------------------------------

test post-1 {known step prints both figures} -setup {
    set folder [makeDirectory run_known]
    makeFile [rawOf known] loadstep.raw $folder
} -body {
    lassign [runPost $folder] code output errors
    list $code [figureLines $output] $errors
} -cleanup {
    removeDirectory run_known
} -result {0 {{undershoot_mv  = 30.000} {settle_us      = 1.0000}} {}}

test post-2 {drifting and quiet steps read 16 us and 0} -setup {
    set drift [makeDirectory run_drift]
    makeFile [rawOf drift] loadstep.raw $drift
    set quiet [makeDirectory run_quiet]
    makeFile [rawOf quiet] loadstep.raw $quiet
} -body {
    list [lindex [figureLines [lindex [runPost $drift] 1]] end] \
         [lindex [figureLines [lindex [runPost $quiet] 1]] end]
} -cleanup {
    removeDirectory run_drift
    removeDirectory run_quiet
} -result {{settle_us      = 16.0000} {settle_us      = 0.0000}}

test post-3 {truncated raw file fails with no figure} -setup {
    set folder [makeDirectory run_cut]
    set text [rawOf known]
    makeFile [string range $text 0 [expr {[string length $text] / 2}]] loadstep.raw $folder
} -body {
    lassign [runPost $folder] code output errors
    list $code [figureLines $output] [string match "loadstep_post: *values present" $errors]
} -cleanup {
    removeDirectory run_cut
} -result {1 {} 1}

test post-4 {missing raw file fails with no figure} -setup {
    set folder [makeDirectory run_empty]
} -body {
    lassign [runPost $folder] code output errors
    list $code [figureLines $output] [string match "loadstep_post: raw file not found: *" $errors]
} -cleanup {
    removeDirectory run_empty
} -result {1 {} 1}

test post-5 {run that stops at 30 us fails with no figure} -setup {
    set folder [makeDirectory run_short]
    makeFile [rawOf short] loadstep.raw $folder
} -body {
    lassign [runPost $folder] code output errors
    list $code [figureLines $output] [string match "loadstep_post: the run covers *" $errors]
} -cleanup {
    removeDirectory run_short
} -result {1 {} 1}

test post-6 {no run folder fails} -body {
    lassign [runPost ""] code output errors
    list $code $output $errors
} -result {1 {} {loadstep_post: SIGNOFF_DIR is not set to a run folder}}

# ------------------------------------------------------------------------------
# ngspice on a known step
# ------------------------------------------------------------------------------
# rc_step.sp: RS 10 Ohm from 1.2 V onto CL 100 nF, 3 mA load from 1 us. VOUT
# is 1.17 V + 30 mV exp(-t / 1 us) after the step, so the last sample outside
# the band lies within one 10 ns step ahead of its analytic crossing.

test rc-1 {ngspice RC step settles where the exponential enters the band} -constraints ngspice -setup {
    runDeck rc_step.sp
} -body {
    lassign [loadstep::waveform [file join [configure -tmpdir] rc_step.raw] v(out)] times values
    set final [expr {1.17 + 0.03 * (exp(-5.0) - exp(-7.0)) / 2.0}]
    set crossing [expr {-log((1.01 * $final - 1.17) / 0.03) * 1e-6}]
    set settling [loadstep::settling $times $values 1e-6 8e-6 6e-6 8e-6 0.01]
    set undershoot [loadstep::undershoot $times $values 1e-6 8e-6]
    list [expr {$settling <= $crossing && $settling > $crossing - 10e-9}] \
         [near $undershoot [expr {0.03 * (1.0 - exp(-7.0))}] 0.05e-3]
} -cleanup {
    file delete [file join [configure -tmpdir] rc_step.raw]
} -result {1 1}

cleanupTests
