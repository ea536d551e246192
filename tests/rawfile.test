# ==============================================================================
# rawfile.test             ngspice ASCII raw-file reader
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -tmpdir [file join $here cases]
configure {*}$argv
source [file join $here .. tcl rawfile.tcl]

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

# One plot as ngspice writes it. Each point is a list of value tokens, the
# scale first. The point count of the header defaults to the points given.
proc plotText {plotname flags names points {declared ""}} {
    if {$declared eq ""} {
        set declared [llength $points]
    }
    set lines [list "Title: rawfile test case" "Date: none" "Plotname: $plotname" \
        "Flags: $flags" "No. Variables: [llength $names]" "No. Points: $declared" "Variables:"]
    set k 0
    foreach name $names {
        set kind [expr {$k == 0 ? $name : "voltage"}]
        lappend lines "\t$k\t$name\t$kind"
        incr k
    }
    lappend lines "Values:"
    set index 0
    foreach point $points {
        lappend lines " $index\t[lindex $point 0]"
        foreach token [lrange $point 1 end] {
            lappend lines "\t$token"
        }
        lappend lines ""
        incr index
    }
    join $lines \n
}

proc transientText {{declared ""}} {
    plotText "Transient Analysis" real {time v(out)} {
        {0.000000000000000e+00 1.200000000000000e+00}
        {5.000000000000000e-07 1.185000000000000e+00}
        {1.000000000000000e-06 1.170000000000000e+00}
    } $declared
}

proc acText {} {
    plotText "AC Analysis" complex {frequency v(out)} {
        {1.000000000000000e+03,0.000000000000000e+00 2.500000000000000e-01,-5.000000000000000e-01}
        {1.000000000000000e+04,0.000000000000000e+00 -1.250000000000000e-01,-7.500000000000000e-02}
    }
}

proc errorKind {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 1]
    }
    return "no error"
}

# ------------------------------------------------------------------------------
# well-formed files
# ------------------------------------------------------------------------------

test read-1 {transient plot header} -setup {
    set path [makeFile [transientText] tran.raw]
} -body {
    set plots [rawfile::readRaw $path]
    set plot [lindex $plots 0]
    list [llength $plots] [dict get $plot name] [dict get $plot flags] [dict get $plot vectors]
} -cleanup {
    removeFile tran.raw
} -result {1 {Transient Analysis} real {time v(out)}}

test read-2 {transient plot time and values} -setup {
    set path [makeFile [transientText] tran.raw]
} -body {
    set plot [lindex [rawfile::readRaw $path] 0]
    list [lmap value [rawfile::vector $plot time] {format "%g %g" {*}$value}] \
         [rawfile::vector $plot v(out)]
} -cleanup {
    removeFile tran.raw
} -result {{{0 0} {5e-07 0} {1e-06 0}} {{1.2 0.0} {1.185 0.0} {1.17 0.0}}}

test read-3 {vector names are found in any case} -setup {
    set path [makeFile [transientText] tran.raw]
} -body {
    set plot [lindex [rawfile::readRaw $path] 0]
    lindex [rawfile::vector $plot V(OUT)] end
} -cleanup {
    removeFile tran.raw
} -result {1.17 0.0}

test read-4 {two plots in one file are both returned} -setup {
    set path [makeFile "[transientText]\n[acText]" two.raw]
} -body {
    set plots [rawfile::readRaw $path]
    list [llength $plots] \
         [lmap plot $plots {dict get $plot name}] \
         [lindex [rawfile::vector [lindex $plots 0] v(out)] end] \
         [rawfile::vector [lindex $plots 1] v(out)]
} -cleanup {
    removeFile two.raw
} -result {2 {{Transient Analysis} {AC Analysis}} {1.17 0.0} {{0.25 -0.5} {-0.125 -0.075}}}

test read-5 {AC plot frequencies and complex values} -setup {
    set path [makeFile [acText] ac.raw]
} -body {
    set plot [rawfile::readAc $path]
    list [rawfile::frequencies $plot] [lindex [rawfile::vector $plot v(out)] 0]
} -cleanup {
    removeFile ac.raw
} -result {{1000.0 10000.0} {0.25 -0.5}}

test read-6 {carriage returns are ignored} -setup {
    set path [makeFile [string map [list \n \r\n] [transientText]] crlf.raw]
} -body {
    rawfile::vector [lindex [rawfile::readRaw $path] 0] v(out)
} -cleanup {
    removeFile crlf.raw
} -result {{1.2 0.0} {1.185 0.0} {1.17 0.0}}

# ------------------------------------------------------------------------------
# broken files
# ------------------------------------------------------------------------------

test broken-1 {fewer values than the header's point count fails} -setup {
    set path [makeFile [transientText 4] short.raw]
} -body {
    errorKind {rawfile::readRaw $path}
} -cleanup {
    removeFile short.raw
} -result truncated

# The second plot's header must not be taken for the first plot's values.
test broken-2 {short first plot of two fails} -setup {
    set path [makeFile "[transientText 4]\n[acText]" shorttwo.raw]
} -body {
    errorKind {rawfile::readRaw $path}
} -cleanup {
    removeFile shorttwo.raw
} -result truncated

test broken-3 {non-numeric value fails} -setup {
    set text [string map {1.185000000000000e+00 1.185x} [transientText]]
    set path [makeFile $text garbled.raw]
} -body {
    errorKind {rawfile::readRaw $path}
} -cleanup {
    removeFile garbled.raw
} -result garbled

test broken-4 {binary raw file fails} -setup {
    set text [string range [transientText] 0 [string first "Values:" [transientText]]-1]
    set path [makeFile "${text}Binary:\n\x01\x02\x03\x04" binary.raw]
} -body {
    errorKind {rawfile::readRaw $path}
} -cleanup {
    removeFile binary.raw
} -result garbled

test broken-5 {binary line ahead of the variables fails} -setup {
    set path [makeFile [string map {"Variables:" "Binary:"} [transientText]] binaryhead.raw]
} -body {
    errorKind {rawfile::readRaw $path}
} -cleanup {
    removeFile binaryhead.raw
} -result garbled

test broken-6 {missing file fails} -body {
    errorKind {rawfile::readRaw [file join [configure -tmpdir] absent.raw]}
} -result missing

test broken-7 {empty and blank files fail} -setup {
    set empty [makeFile "" empty.raw]
    set blank [makeFile " \n\t\n" blank.raw]
} -body {
    list [errorKind {rawfile::readRaw $empty}] [errorKind {rawfile::readRaw $blank}]
} -cleanup {
    removeFile empty.raw
    removeFile blank.raw
} -result {empty empty}

test broken-8 {absent vector fails} -setup {
    set path [makeFile [transientText] tran.raw]
} -body {
    set plot [lindex [rawfile::readRaw $path] 0]
    errorKind {rawfile::vector $plot v(in)}
} -cleanup {
    removeFile tran.raw
} -result vector

test broken-9 {complex value in a real plot fails} -setup {
    set text [string map {1.185000000000000e+00 1.185,0.0} [transientText]]
    set path [makeFile $text complexreal.raw]
} -body {
    errorKind {rawfile::readRaw $path}
} -cleanup {
    removeFile complexreal.raw
} -result garbled

test broken-10 {point out of sequence fails} -setup {
    set path [makeFile [string map {" 2\t" " 3\t"} [transientText]] sequence.raw]
} -body {
    errorKind {rawfile::readRaw $path}
} -cleanup {
    removeFile sequence.raw
} -result garbled

test broken-11 {header without a point count fails} -setup {
    set path [makeFile [string map {"No. Points: 3\n" ""} [transientText]] nopoints.raw]
} -body {
    errorKind {rawfile::readRaw $path}
} -cleanup {
    removeFile nopoints.raw
} -result garbled

test broken-12 {AC reader refuses a transient plot and a file of two plots} -setup {
    set tran [makeFile [transientText] tran.raw]
    set two  [makeFile "[acText]\n[acText]" twoac.raw]
} -body {
    list [errorKind {rawfile::readAc $tran}] [errorKind {rawfile::readAc $two}]
} -cleanup {
    removeFile tran.raw
    removeFile twoac.raw
} -result {garbled garbled}

# ------------------------------------------------------------------------------
# columns by position
# ------------------------------------------------------------------------------

proc noiseText {} {
    plotText "Noise Spectral Density Curves" real \
        {frequency onoise_n.x1.nr1 {onoise_n.x1.nr1_body thermal noise} onoise_n.m1_flicker onoise_n.m1_flicker} {
        {1.000000000000000e+01 4.0e-08 3.0e-08 1.0e-09 2.0e-09}
        {1.000000000000000e+02 5.0e-08 3.0e-08 3.0e-09 4.0e-09}
    }
}

test columns-1 {names with spaces and repeated names keep their own columns} -setup {
    set path [makeFile [noiseText] noise.raw]
} -body {
    set plot [rawfile::readColumns $path]
    list [dict get $plot names] [lmap column [dict get $plot columns] {format %.1e [lindex $column 1 0]}]
} -cleanup {
    removeFile noise.raw
} -result {{frequency onoise_n.x1.nr1 {onoise_n.x1.nr1_body thermal noise} onoise_n.m1_flicker onoise_n.m1_flicker} {1.0e+02 5.0e-08 3.0e-08 3.0e-09 4.0e-09}}

test columns-2 {a second plot, a short plot and a missing file fail} -setup {
    set two   [makeFile "[noiseText]\n[noiseText]" twonoise.raw]
    set short [makeFile [string map {"No. Points: 2" "No. Points: 3"} [noiseText]] shortnoise.raw]
} -body {
    list [errorKind {rawfile::readColumns $two}] [errorKind {rawfile::readColumns $short}] \
        [errorKind {rawfile::readColumns [file join [temporaryDirectory] absent.raw]}]
} -cleanup {
    removeFile twonoise.raw
    removeFile shortnoise.raw
} -result {truncated truncated missing}

cleanupTests
