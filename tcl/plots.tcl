# ==============================================================================
# plots.tcl                datasheet plots from runs of the macro
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tcl/model.tcl
source tcl/simout.tcl

set config    signoff/kusadaptldo.toml
set build     build/plots
set generated $build/plots.toml
set folder    doc/plots
set cores     2
set corners   {tt ss_cold ff_hot}
set origin    "extracted core, schematic pass device and divider"
set named     "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]"

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# ------------------------------------------------------------------ corners
# Supplies and temperatures are read from the decks that signoff writes, the
# supply from runs at the corner's own.

set supplies     [dict create]
set temperatures [dict create]

# A corner as the legend shows it, at its own supply unless one is given.
proc label {corner {vdd ""}} {
    global supplies temperatures
    if {$vdd eq ""} {
        if {![dict exists $supplies $corner]} {
            fail "no run at the own supply of $corner"
        }
        set vdd [dict get $supplies $corner]
    }
    return "$corner, $vdd V, [dict get $temperatures $corner] C"
}

# ------------------------------------------------------------------ decks
# Each copy writes its waveforms as an ASCII raw file right after the
# analysis. The benches themselves write none, and CI runs them unchanged.
# A copy's bench table repeats the keys of the project's bench other than
# name and deck, so a change there must be made here too.

#   bench      copy            vectors            keys
set copies {
    fullstep   fullstep_wave   {v(vout) v(prof)}  {}
    linestep   linestep_wave   {v(vout) v(vin)}   {}
    startup    startup_wave    {v(vout) v(vin)}   {}
    psrr       psrr_wave       {v(vout)}          {}
    dc         dc_wave         {v(vout)}          {as_printed = ["load_reg_mv"]}
}

proc copyDeck {bench copy vectors} {
    global root build
    set deck benches/$bench.sp
    set stream [open $deck]
    set text [read $stream]
    close $stream

    set lines {}
    set includes 0
    set analyses 0
    set control 0
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\.\./(\S+)} $line -> path]} {
            set line ".include [file join $root $path]"
            incr includes
        }
        lappend lines $line
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set control 1
        } elseif {[regexp -nocase {^\s*\.endc\M} $line]} {
            set control 0
        } elseif {$control && [regexp {^\s*(tran|ac|dc)\s} $line]} {
            lappend lines "set filetype=ascii" "write $copy.raw $vectors"
            incr analyses
        }
    }
    if {$includes == 0} {
        fail "$deck includes nothing from ../"
    }
    if {$analyses != 1} {
        fail "$deck has $analyses analysis lines in its .control block, exactly one expected"
    }

    set path [file join $build decks $copy.sp]
    set stream [open $path w]
    puts -nonewline $stream [join $lines \n]
    close $stream
    return $path
}

# A bench table under the copy's name, so that no row judges it.
proc benchTable {copy deck keys} {
    set lines [list {[[bench]]} "name = \"$copy\"" "deck = \"$deck\""]
    if {$keys ne ""} {
        lappend lines $keys
    }
    join $lines \n
}

# ------------------------------------------------------------------ configuration

file delete -force $build
file mkdir [file join $build decks] [file join $build data] $folder

set benches [list "# Written by tcl/plots.tcl; do not edit." "include = \"$config\""]
foreach {bench copy vectors keys} $copies {
    lappend benches [benchTable $copy [copyDeck $bench $copy $vectors] $keys]
}

# The loop bench writes its own raw files and is run as it stands, and so
# does the trim bench, which prints VOUT at every code.
lappend benches [benchTable loop_wave benches/loop.sp {post = "tclsh tcl/loop_post.tcl"}]
lappend benches [benchTable trim_wave benches/trim_steps.sp {post = "tclsh tcl/trim_post.tcl"}]

# The supply steps never use {vdd}, and signoff runs such a deck only under a
# row that gives the reason. A stretch row takes the reason of the project's
# linestep rows.
set reason "the bench steps VIN over the whole supply range, so the corner's own supply is not used"
lappend benches [join [list \
    {[[spec]]} \
    {name    = "linestep_wave_high"} \
    {figure  = "linestep_wave.vout_max"} \
    {max     = 1.32} \
    {unit    = "V"} \
    {stretch = true} \
    "reason  = \"$reason\""] \n]

set stream [open $generated w]
puts $stream [join $benches \n\n]
close $stream
if {[catch {exec signoff validate $generated 2>@1} message]} {
    fail "signoff validate $generated: $message"
}

# ------------------------------------------------------------------ runs

# Runs one bench at the three corners and returns its cases, each a dict of
# corner, folder, figures and the parameters that --at set.
proc simulate {bench settings} {
    global generated build cores corners supplies temperatures
    set out [file join $build run $bench]
    set command [list signoff sim $generated $bench --corner [join $corners ,] \
        {*}$settings --samples 0 -j $cores --out $out]
    set result [simout::run $command]
    if {[dict get $result status] != 0} {
        fail "failed: [simout::describe $result]"
    }
    set parsed [simout::parse [dict get $result lines] [list $bench]]
    foreach line [dict get $parsed unparsed] {
        fail "$bench: unparsed line: $line"
    }

    set expected [llength $corners]
    foreach {flag value} $settings {
        if {$flag eq "--at"} {
            set expected [expr {$expected * [llength [split $value ,]]}]
        }
    }
    set cases {}
    foreach run [dict get $parsed runs] {
        set where [dict get $run where]
        if {[dict get $run failed]} {
            fail "$bench at $where: [dict get $run reason]"
        }
        set directory [simout::folder $out $bench $where]
        set log [file join $directory run.log]
        if {![file isfile $log]} {
            fail "$bench at $where: no run.log in $directory"
        }
        set case [dict create corner [dict get $run corner] folder $directory \
            figures [simout::figures $log]]
        foreach setting [lrange $where 1 end] {
            lassign [split $setting =] name value
            dict set case $name $value
        }
        if {[catch {simout::corner [file join $directory run.sp]} setting]} {
            fail $setting
        }
        dict set temperatures [dict get $run corner] [dict get $setting temp]
        if {![dict exists $case vdd]} {
            dict set supplies [dict get $run corner] [dict get $setting vdd]
        }
        lappend cases $case
    }
    if {[llength $cases] != $expected} {
        fail "$bench: [llength $cases] runs reported, $expected expected"
    }
    return $cases
}

# The one case that matches every name and value given.
proc pick {cases args} {
    set found [lmap case $cases {
        set match 1
        foreach {name value} $args {
            if {![dict exists $case $name] || [dict get $case $name] ne $value} {
                set match 0
            }
        }
        expr {$match ? $case : [continue]}
    }]
    if {[llength $found] != 1} {
        fail "[llength $found] runs match $args, one expected"
    }
    lindex $found 0
}

# The scale and the named vectors of a case's raw file, as lists of reals.
proc wave {case file names} {
    set path [file join [dict get $case folder] $file]
    if {[catch {rawfile::readRaw $path} plots]} {
        fail $plots
    }
    if {[llength $plots] != 1} {
        fail "$path: [llength $plots] plots, one expected"
    }
    set plot [lindex $plots 0]
    set columns {}
    foreach name [list [lindex [dict get $plot vectors] 0] {*}$names] {
        if {[catch {model::reals $plot $name} values]} {
            fail "$path: $values"
        }
        lappend columns $values
    }
    return $columns
}

# One printed figure of a case.
proc figure {case name} {
    set figures [dict get $case figures]
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 1
            || ![string is double -strict [dict get $figures $name]]} {
        fail "[dict get $case folder]: no single number printed as $name"
    }
    dict get $figures $name
}

# ------------------------------------------------------------------ gnuplot

# Writes columns, each scaled by its factor, as a data file and returns its path.
proc table {name columns {factors {}}} {
    global build
    set length [llength [lindex $columns 0]]
    foreach column $columns {
        if {[llength $column] != $length || $length < 2} {
            fail "data for $name: columns differ in length or are empty"
        }
    }
    set path [file join $build data $name.dat]
    set stream [open $path w]
    for {set k 0} {$k < $length} {incr k} {
        set row {}
        foreach column $columns factor $factors {
            if {$column eq ""} break
            if {$factor eq ""} {
                set factor 1.0
            }
            lappend row [format %.7g [expr {[lindex $column $k] * $factor}]]
        }
        puts $stream [join $row " "]
    }
    close $stream
    return $path
}

set preamble {
set terminal pngcairo size 640,420 font "DejaVu Sans,9" noenhanced
set grid lc rgb "#d8d8d8" lw 1
set key box opaque Left reverse samplen 2.5 spacing 1.1 font ",8"
set border lw 1
set style line 1 lc rgb "#202020" lw 1.6
set style line 2 lc rgb "#1f5fbf" lw 1.6
set style line 3 lc rgb "#c0392b" lw 1.6
set style line 4 lc rgb "#202020" lw 1.6 dt (6,3)
set style line 5 lc rgb "#1f5fbf" lw 1.6 dt (6,3)
set style line 6 lc rgb "#c0392b" lw 1.6 dt (6,3)
set style line 7 lc rgb "#5a8a3a" lw 1.6
set label 99 "tcl/plots.tcl" at screen 0.99,0.02 right font ",7" tc rgb "#909090"
set lmargin at screen 0.11
set rmargin at screen 0.97
}

# Runs gnuplot on the script, then moves the image into place.
proc render {name script} {
    global build folder preamble
    set image [file join $build $name.png]
    set path [file join $build $name.gp]
    set stream [open $path w]
    puts $stream $preamble
    puts $stream "set output \"$image\""
    puts $stream $script
    close $stream
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot $path: $message"
    }
    if {![file isfile $image] || [file size $image] == 0} {
        fail "gnuplot $path wrote no image"
    }
    set target [file join $folder $name.png]
    file rename -force $image $target
    puts [format "wrote %s (%.1f kB)" $target [expr {[file size $target] / 1024.0}]]
}

# A plot command's clause for one data file.
proc trace {path columns style title} {
    set clause "\"$path\" using $columns with lines ls $style"
    if {$title eq ""} {
        return "$clause notitle"
    }
    return "$clause title \"$title\""
}

# Title lines of a plot, the circuit's origin last.
proc heading {args} {
    global origin
    join [list {*}$args $origin] "\\n"
}

# VOUT and the stimulus of one transient run as data files, time in us.
proc transient {case file stimulus factor name} {
    lassign [wave $case $file [list v(vout) $stimulus]] time vout input
    list [table $name [list $time $vout] {1e6 1.0}] \
        [table ${name}_input [list $time $input] [list 1e6 $factor]]
}

# Two panels against time: VOUT above, the stimulus in a short one below.
proc panels {name title xmax vout upper stimulus lower} {
    render $name [subst -nocommands {
set multiplot title "$title"
set xrange [0:$xmax]
set tmargin at screen 0.83
set bmargin at screen 0.36
set format x ""
set ylabel "VOUT (V)"
$upper
plot $vout
unset label 99
unset key
set offsets 0, 0, 0, 0
set tmargin at screen 0.30
set bmargin at screen 0.11
set format x "%g"
set xlabel "time (us)"
$lower
plot $stimulus
unset multiplot
}]
}

# ------------------------------------------------------------------ load step
# The stimulus is the same at every corner, so tt's is drawn.

set plots [list fullstep linestep startup loop psrr dcload]
foreach name $plots {
    file delete [file join $folder $name.png]
}

set cases [simulate fullstep_wave {--at cload=0}]
set traces {}
foreach corner $corners style {1 2 3} {
    lassign [transient [pick $cases corner $corner] fullstep_wave.raw v(prof) 1e3 fullstep_$corner] path input
    lappend traces [trace $path 1:2 $style [label $corner]]
    if {$corner eq "tt"} {
        set stimulus [trace $input 1:2 7 ""]
    }
}
panels fullstep [heading "Load step from 50 uA to 10 mA and back, 1 us edges, 0 pF" \
    "$named at their own supplies"] 52 [join $traces ", "] {
set key bottom right
} $stimulus {
set ylabel "load (mA)"
set yrange [0:12]
set ytics 0,5,10
}

# ------------------------------------------------------------------ supply steps

set cases [simulate linestep_wave {--at iload=50u --at cload=0}]
set traces {}
foreach corner $corners style {1 2 3} {
    lassign [transient [pick $cases corner $corner] linestep_wave.raw v(vin) 1.0 linestep_$corner] path input
    lappend traces [trace $path 1:2 $style "$corner, [dict get $temperatures $corner] C"]
    if {$corner eq "tt"} {
        set stimulus [trace $input 1:2 7 ""]
    }
}
panels linestep [heading "Supply steps between 2.5 V and 3.6 V, 1.1 us edges, 50 uA, 0 pF" \
    $named] 60 [join $traces ", "] {
set offsets 0, 0, 0, graph 0.15
set key bottom left
} $stimulus {
set ylabel "VIN (V)"
set yrange [2.3:3.8]
set ytics 2.5,0.5,3.5
}

# ------------------------------------------------------------------ start-up
# The runs last 40 us. VOUT is settled well before 20 us, where the plot ends.

set cases [simulate startup_wave {--at vdd=3.3 --at iload=50u,10m --at cload=200p}]
set traces {}
set style 0
foreach load {50u 10m} {
    foreach corner $corners {
        set case [pick $cases corner $corner iload $load]
        lassign [transient $case startup_wave.raw v(vin) 1.0 startup_${corner}_$load] path input
        set legend "[label $corner 3.3], [string map {u " uA" m " mA"} $load]"
        lappend traces [trace $path 1:2 [incr style] $legend]
        if {$corner eq "tt"} {
            set stimulus [trace $input 1:2 7 ""]
        }
    }
}
panels startup [heading "Start-up on a 10 us supply ramp to 3.3 V, 200 pF" \
    "$named at 50 uA and 10 mA"] 20 [join $traces ", "] {
set yrange [0:1.4]
set key bottom right
} $stimulus {
set ylabel "VIN (V)"
set yrange [0:4]
set ytics 0,1,3
}

# ------------------------------------------------------------------ loop gain

#   break   raw prefix  node     injector  legend
set breaks {
    vfb     loop_vfb    vfbamp   vinjfb    "main loop at VFB"
    pg      loop_pg     pggate   vinjpg    "Miller loop at PG"
}

set cases [simulate loop_wave {--at iload=50u,1m,10m --at cload=0,200p}]
set worst {}
foreach case $cases {
    set margins {}
    set lowest {}
    foreach {break prefix node injector legend} $breaks {
        set base [file join [dict get $case folder] $prefix]
        if {[catch {loopgain::fromFiles ${base}_v.raw ${base}_i.raw $node $injector} result]} {
            fail "$base: $result"
        }
        dict set margins $break $result
        if {$lowest eq "" || [dict get $result pm] < $lowest} {
            set lowest [dict get $result pm]
        }
    }
    if {$worst eq "" || $lowest < [dict get $worst pm]} {
        set worst [dict create case $case margins $margins pm $lowest]
    }
}
set case [dict get $worst case]
set corner [dict get $case corner]
set load [string map {u " uA" m " mA"} [dict get $case iload]]
set capacitance [string map {p " pF"} [dict get $case cload]]
if {[string is double -strict $capacitance] && $capacitance == 0} {
    set capacitance "0 pF"
}

puts [format "lowest phase margin %.2f deg at %s, %s, %s" [dict get $worst pm] $corner $load $capacitance]

# T of both breaks at the worst case, for the Bode plot
set magnitudes {}
set phases {}
set style 1
foreach {break prefix node injector legend} $breaks {
    set base [file join [dict get $case folder] $prefix]
    if {[catch {
        set first  [rawfile::readAc ${base}_v.raw]
        set second [rawfile::readAc ${base}_i.raw]
        set frequencies [rawfile::frequencies $first]
        set t [loopgain::tian [rawfile::vector $first v($node)] [rawfile::vector $first i($injector)] \
            [rawfile::vector $second v($node)] [rawfile::vector $second i($injector)]]
        lassign [loopgain::bode $t] magnitude phase
    } message]} {
        fail "$base: $message"
    }
    set path [table loop_$break [list $frequencies $magnitude $phase]]
    set margins [dict get $worst margins $break]
    set entry [format "%s, phase margin %.1f deg at %.3g MHz" $legend [dict get $margins pm] \
        [expr {[dict get $margins pmFrequency] / 1e6}]]
    lappend magnitudes [trace $path 1:2 $style $entry]
    lappend phases [trace $path 1:3 $style ""]
    incr style
}
set summary [format "lowest phase margin, %.1f deg, of %d cases at %s" \
    [dict get $worst pm] [llength $cases] $named]
set title [heading "Loop gain at [label $corner], $load, $capacitance" $summary]
set magnitudes [join $magnitudes ", "]
set phases [join $phases ", "]
render loop [subst -nocommands {
set multiplot title "$title"
set logscale x
set xrange [0.01:1e10]
set tmargin at screen 0.83
set bmargin at screen 0.50
set format x ""
set ylabel "|T| (dB)"
set key bottom left
set offsets 0, 0, 0, graph 0.1
plot $magnitudes, 0 ls 4 lw 1 notitle
unset label 99
unset key
set tmargin at screen 0.46
set bmargin at screen 0.11
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "phase of T (deg)"
set offsets 0, 0, 0, 0
set ytics 90
plot $phases
unset multiplot
}]

# ------------------------------------------------------------------ supply rejection

set cases [simulate psrr_wave {--at vdd=3.3}]
set traces {}
set marks {}
set style 0
foreach corner $corners {
    set case [pick $cases corner $corner]
    set path [file join [dict get $case folder] psrr_wave.raw]
    if {[catch {
        set plot [rawfile::readAc $path]
        set frequencies [rawfile::frequencies $plot]
        set rejection [lmap value [rawfile::vector $plot v(vout)] {
            expr {-20.0 * log10(hypot([lindex $value 0], [lindex $value 1]))}
        }]
    } message]} {
        fail "$path: $message"
    }
    set low  [figure $case psrr_10k_db]
    set high [figure $case psrr_1meg_db]
    set data [table psrr_$corner [list $frequencies $rejection]]
    set points [table psrr_${corner}_marks [list {1e4 1e6} [list $low $high]]]
    incr style
    lappend traces [trace $data 1:2 $style \
        [format "%s, %s C: %.1f dB at 10 kHz, %.1f dB at 1 MHz" $corner \
            [dict get $temperatures $corner] $low $high]]
    lappend marks "\"$points\" using 1:2 with points ls $style pt 7 ps 1.1 notitle"
}
set title [heading "Supply rejection at 5 mA, 200 pF, VIN 3.3 V" $named]
set curves [join [concat $traces $marks] ", "]
render psrr [subst -nocommands {
set title "$title"
set tmargin at screen 0.83
set bmargin at screen 0.11
set logscale x
set xrange [10:1e8]
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "PSRR (dB)"
set offsets 0, 0, graph 0.2, 0
set key top right
plot $curves
}]

# ------------------------------------------------------------------ load regulation

set cases [simulate dc_wave {--at vdd=2.5,3.6}]
set traces {}
foreach vdd {3.6 2.5} offset {0 3} {
    set style $offset
    foreach corner $corners {
        set case [pick $cases corner $corner vdd $vdd]
        lassign [wave $case dc_wave.raw {v(vout)}] current vout
        if {[llength $current] != 200} {
            fail "dc_wave at $corner, $vdd V: [llength $current] points, 200 expected"
        }
        set path [table dcload_${corner}_$vdd [list $current $vout] {1e3 1.0}]
        lappend traces [trace $path 1:2 [incr style] [label $corner $vdd]]
    }
}
set title [heading "Output voltage against load, no mismatch" "$named at 2.5 V and 3.6 V"]
set vout [join $traces ", "]
render dcload [subst -nocommands {
set title "$title"
set tmargin at screen 0.83
set bmargin at screen 0.11
set logscale x
set xrange [0.05:10]
set xlabel "load current (mA)"
set ylabel "VOUT (V)"
set format y "%.4f"
set lmargin at screen 0.13
set offsets 0, 0, graph 0.05, graph 0.45
set key bottom left
plot $vout
}]

# ------------------------------------------------------------------ trim

set cases [simulate trim_wave {}]
set traces {}
set style 0
foreach corner $corners {
    set case [pick $cases corner $corner]
    set codes {}
    set volts {}
    for {set code 0} {$code < 16} {incr code} {
        lappend codes $code
        lappend volts [figure $case vout_code_$code]
    }
    set path [table trim_$corner [list $codes $volts]]
    lappend traces "\"$path\" using 1:2 with linespoints ls [incr style] pt 7 ps 0.6 title \"[label $corner]\""
}
set title [heading "Output voltage against trim code, 1 mA, no mismatch" "$named at their own supplies"]
set vout [join $traces ", "]
render trim [subst -nocommands {
set title "$title"
set tmargin at screen 0.83
set bmargin at screen 0.11
set xrange [-0.5:15.5]
set xtics 0, 1, 15
set xlabel "trim code"
set ylabel "VOUT (V)"
set format y "%.3f"
set lmargin at screen 0.13
set key top left
plot $vout
}]
