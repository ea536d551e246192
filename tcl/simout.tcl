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

# One row's verdict line as a dict: row, verdict (met or missed), status (the
# words before the colon), value, unit, bound (min or max), limit, where, sample
# ("" without mismatch), count, least and greatest. Any other line is an error.
proc simout::verdict {line} {
    if {![regexp {^row (\S+), ((met|missed)[^:]*): (.*)$} $line -> row status verdict rest]} {
        error "not a row's verdict: $line"
    }
    set count ""
    set least ""
    set greatest ""
    regsub {, \d+ outside$} $rest "" rest
    regexp {^(.*); (\d+) values? from (\S+) to (\S+)$} $rest -> rest count least greatest
    set sample ""
    regexp {^(.*) sample (\d+)$} $rest -> rest sample
    if {![regexp {^(\S+)(?: (\S+))? \((at least|at most) (\S+)\) at (.+)$} $rest \
            -> value unit words limit where]
            || ![string is double -strict $value] || ![string is double -strict $limit]} {
        error "no value, limit and case in: $line"
    }
    dict create row $row verdict $verdict status $status value $value unit $unit \
        bound [expr {$words eq "at least" ? "min" : "max"}] limit $limit where $where \
        sample $sample count $count least $least greatest $greatest
}

# The verdict of one row among a command's verdict lines, with the line itself
# under the key line.
proc simout::rowVerdict {rows name} {
    set line [lsearch -inline -glob $rows "row $name, *"]
    if {$line eq ""} {
        error "signoff judged no row $name"
    }
    dict merge [simout::verdict $line] [dict create line $line]
}

# A limit as the records write it, "at least 45 deg" or "at most 1.32 V".
proc simout::limitText {verdict} {
    set words [expr {[dict get $verdict bound] eq "min" ? "at least" : "at most"}]
    string trimright "$words [dict get $verdict limit] [dict get $verdict unit]"
}

# Least, greatest and sigma of a figure on a mismatch line ("a..b(sigma s)").
# A part that was not printed comes back as "".
proc simout::spread {printed} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp "^($number)(?:\\.\\.($number))?(?:\\(sigma ($number)\\))?\$" $printed \
            -> least greatest sigma]} {
        error "not a figure's spread: $printed"
    }
    if {$greatest eq ""} {
        set greatest $least
    }
    list $least $greatest $sigma
}

# Rows of a values.csv as a list of {row where value}.
proc simout::values {path} {
    package require csv
    set result {}
    if {![file isfile $path]} {
        return $result
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        lassign [csv::split $line] name where value
        lappend result [list $name $where $value]
    }
    return $result
}

# ------------------------------------------------------------------------------
# configurations as signoff names them
# ------------------------------------------------------------------------------

# Benches (kind bench) or corners (kind corner) of a configuration, in its
# order. signoff names them all when asked for one that the configuration
# lacks, so "?" is asked for and the list is read from the refusal.
proc simout::listing {config kind out} {
    if {$kind eq "bench"} {
        set command [list signoff sim $config ? --samples 0 --out $out]
    } else {
        set bench [lindex [simout::listing $config bench $out] 0]
        set command [list signoff sim $config $bench --corner ? --samples 0 --out $out]
    }
    catch {exec {*}$command 2>@1} output
    if {![regexp -line "there is no $kind \\?; there are:? (.+)\$" $output -> names]} {
        error "[join $command { }] named no ${kind}s: $output"
    }
    split [string map {", " \x1f} [string trim $names]] \x1f
}

# Process, vdd, temp, res, cap and hbt of a run, from its deck's first line
# ("* run at ss, 2.5 V, -40 C, res bcs, cap bcs, hbt bcs"). Passives that the
# corner leaves at the kit's default come back as "-".
proc simout::corner {deck} {
    set stream [open $deck]
    set first [gets $stream]
    close $stream
    if {![regexp {^\* run at (\w+), (\S+) V, (\S+) C(.*)$} $first -> process vdd temp rest]} {
        error "$deck: no corner in its first line: $first"
    }
    set result [dict create process $process vdd $vdd temp $temp res - cap - hbt -]
    foreach {-> key value} [regexp -all -inline {, (res|cap|hbt) (\w+)} $rest] {
        dict set result $key $value
    }
    return $result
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
# problems of one command
# ------------------------------------------------------------------------------

# Unparsed lines, failed runs (when listed is 1) and an exit code that no
# failed run or missed row explains. A missed row is a finding of the record,
# not a failure of the command.
proc simout::problems {label result parsed {listed 1}} {
    set problems {}
    foreach line [dict get $parsed unparsed] {
        lappend problems "$label: unparsed line: $line"
    }
    set failed 0
    foreach run [dict get $parsed runs] {
        if {[dict get $run failed]} {
            if {$listed} {
                lappend problems "$label: [dict get $run bench] at [dict get $run where]: [dict get $run reason]"
            }
            incr failed
        }
    }
    set missed [llength [lsearch -all -regexp [dict get $parsed rows] {^row \S+, missed}]]
    set status [dict get $result status]
    if {$status < 0} {
        lappend problems "$label: signoff sim did not run"
    } elseif {$status > 0 && $failed == 0 && $missed == 0} {
        lappend problems "$label: signoff sim exited $status with no failed run or missed row"
    }
    return $problems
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
