# ==============================================================================
# simout.tcl               signoff sim runs and what they print
# ==============================================================================

package require Tcl 8.6

namespace eval simout {}

# ------------------------------------------------------------------------------
# one signoff sim command
# ------------------------------------------------------------------------------

# Runs the command and returns a dict with command, status (the exit code),
# seconds and lines (stdout and stderr together).
proc simout::run {command} {
    puts "== [join $command { }]"
    set start [clock milliseconds]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
            regsub {\n?child process exited abnormally$} $output "" output
        } else {
            set status -1
            append output "\n[dict get $options -errorinfo]"
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts $output
    dict create command $command status $status seconds $seconds \
        lines [split [string trimright $output] \n]
}

proc simout::describe {result} {
    format "%s   (exit %d, %.0f s)" [join [dict get $result command] { }] \
        [dict get $result status] [dict get $result seconds]
}

# ------------------------------------------------------------------------------
# printed lines
# ------------------------------------------------------------------------------

# Sorts the lines of one command into bench runs, row verdicts, notes and
# lines that are none of these. A bench run is a dict with bench, where
# (corner and case), corner, mismatch, text, figures (name -> printed value),
# failed (1 or 0) and reason.
proc simout::parse {lines benches} {
    set runs {}
    set rows {}
    set notes {}
    set unparsed {}
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {[regexp {^row \S+, } $line]} {
            lappend rows $line
        } elseif {[regexp {^(note:|Not a sign-off\.)} $line]} {
            lappend notes $line
        } elseif {[regexp {^(\S+) ([^:]+?)( mismatch)?: (.*)$} $line -> bench where mismatch text]
                && $bench in $benches} {
            lappend runs [Run $bench $where [expr {$mismatch ne ""}] $text]
        } else {
            lappend unparsed $line
        }
    }
    dict create runs $runs rows $rows notes $notes unparsed $unparsed
}

proc simout::Run {bench where mismatch text} {
    set run [dict create bench $bench where $where corner [lindex $where 0] \
        mismatch $mismatch text $text figures {} failed 0 reason ""]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set value "^${number}(?:\\.\\.${number})?(?:\\(sigma ${number}\\))?\$"
    set bad {}
    regsub { and \d+ more$} $text "" list
    foreach item [split [string map {", " \x1f} $list] \x1f] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $item -> name printed]} {
            dict set run failed 1
            dict set run reason $text
            return $run
        }
        dict set run figures $name $printed
        if {![regexp $value $printed]} {
            lappend bad "$name=$printed"
        }
    }
    if {[llength $bad] > 0} {
        dict set run failed 1
        dict set run reason "not a number: [join $bad {, }]"
    }
    return $run
}

# Folder of one run under an --out folder.
proc simout::folder {out bench where} {
    file join $out spec $bench [string map {" " _ = _} $where]
}

# ------------------------------------------------------------------------------
# figures of one run
# ------------------------------------------------------------------------------

# Every "name = value" line of a run's log, as name -> list of values in the
# order printed. signoff cuts long figure lists short on its own output, so
# the log is read for the whole list. Values that are not numbers are kept
# as printed.
proc simout::figures {log} {
    set stream [open $log]
    set text [read $stream]
    close $stream
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# Short form of a list of printed values: one value, or the least and the
# greatest when it was printed more than once.
proc simout::show {values} {
    set numbers {}
    foreach value $values {
        if {![string is double -strict $value]} {
            return [join $values /]
        }
        lappend numbers $value
    }
    if {[llength $numbers] == 0} {
        return "-"
    }
    set low  [tcl::mathfunc::min {*}$numbers]
    set high [tcl::mathfunc::max {*}$numbers]
    if {$low == $high} {
        return [format %.5g $low]
    }
    return "[format %.5g $low]..[format %.5g $high]"
}

# ------------------------------------------------------------------------------
# text tables
# ------------------------------------------------------------------------------

# Width of each column: that of its widest cell.
proc simout::widths {rows} {
    set widths {}
    foreach row $rows {
        set k 0
        foreach cell $row {
            set width [string length $cell]
            if {$k >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $k]} {
                lset widths $k $width
            }
            incr k
        }
    }
    return $widths
}

# Rows of cells as lines, each column as wide as its widest cell.
proc simout::columns {rows {gap 2}} {
    set widths [simout::widths $rows]
    set lines {}
    foreach row $rows {
        set line ""
        set k 0
        foreach cell $row {
            append line [format "%-*s" [expr {[lindex $widths $k] + $gap}] $cell]
            incr k
        }
        lappend lines [string trimright $line]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# the record
# ------------------------------------------------------------------------------

# Ends the lines with the failed runs, writes them to the record, prints them
# and exits non-zero when any run failed.
proc simout::finish {lines failures record} {
    lappend lines "## Failed runs" ""
    if {[llength $failures] == 0} {
        lappend lines "none"
    }
    foreach failure $failures {
        lappend lines "FAILED: $failure"
    }
    file mkdir [file dirname $record]
    set stream [open $record w]
    puts $stream [join $lines \n]
    close $stream
    puts "\n[join $lines \n]"
    exit [expr {[llength $failures] > 0}]
}
