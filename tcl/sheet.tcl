# ==============================================================================
# sheet.tcl                signoff tables read, written as markdown
# ==============================================================================

package require Tcl 8.6
package require csv

namespace eval sheet {}

# The error code is {SHEET kind}: missing, garbled or marker.
proc sheet::fail {kind message} {
    return -code error -errorcode [list SHEET $kind] $message
}

proc sheet::slurp {path} {
    if {![file isfile $path]} {
        fail missing "missing file: $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# ------------------------------------------------------------------------------
# what signoff leaves
# ------------------------------------------------------------------------------

# Rows of a spec/table.md as lists: about, limit, worst, unit, where, least,
# greatest, status.
proc sheet::tableRows {path} {
    set rows {}
    set header 0
    foreach line [split [slurp $path] \n] {
        if {![string match |* $line] || [string match {|---*} $line]} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            fail garbled "unparsed line in $path: $line"
        }
        if {[lindex $cells 0] eq "Row"} {
            set header 1
            continue
        }
        lappend rows $cells
    }
    if {!$header} {
        fail garbled "no table header in $path"
    }
    return $rows
}

# Every value of a spec/values.csv as row -> list of {where value}.
proc sheet::values {path} {
    set result [dict create]
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail garbled "unexpected header in $path"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value
        if {![string is double -strict $value]} {
            fail garbled "not a number in $path: $line"
        }
        dict lappend result $row [list $where $value]
    }
    return $result
}

# Row name -> figure from the [[spec]] tables of a configuration and the files
# that it includes. Only the two keys are read.
proc sheet::figures {config} {
    set result [dict create]
    set paths [list $config]
    while {[llength $paths] > 0} {
        set paths [lassign $paths path]
        set inSpec 0
        set name ""
        foreach line [split [slurp $path] \n] {
            if {[regexp {^\s*include\s*=\s*"([^"]+)"} $line -> included]} {
                lappend paths $included
            } elseif {[regexp {^\s*\[} $line]} {
                set inSpec [regexp {^\s*\[\[\s*spec\s*\]\]} $line]
                set name ""
            } elseif {!$inSpec} {
                continue
            } elseif {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
                continue
            } elseif {$name ne "" && [regexp {^\s*figure\s*=\s*"([^"]+)"} $line -> figure]} {
                dict set result $name $figure
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# numbers and limits
# ------------------------------------------------------------------------------

# Five significant digits from 1 to 10, where VOUT lies, four elsewhere,
# with trailing zeros dropped.
proc sheet::number {value} {
    if {![string is double -strict $value]} {
        fail garbled "not a number: $value"
    }
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude < 1e-3 || $magnitude >= 1e6} {
        return [format %.2e $value]
    }
    set significant [expr {$magnitude >= 1 && $magnitude < 10 ? 5 : 4}]
    set digits [expr {$significant - int(floor(log10($magnitude))) - 1}]
    if {$digits < 0} {
        set digits 0
    }
    set text [format %.${digits}f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# Equal within the five digits that table.md prints.
proc sheet::agrees {printed value} {
    expr {abs($printed - $value) <= 5e-5 * max(abs($value), 1e-30)}
}

# The worst of a list of values for a limit such as "at least 45" or
# "at least 1.164, at most 1.236": the one nearest to or farthest past a bound.
proc sheet::worst {limit values} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set low [regexp "at least ($number)" $limit -> minimum]
    set high [regexp "at most ($number)" $limit -> maximum]
    if {!$low && !$high} {
        fail garbled "unparsed limit: $limit"
    }
    if {[llength $values] == 0} {
        fail missing "no value for the limit $limit"
    }
    set worst ""
    foreach value $values {
        set margins {}
        if {$low} {
            lappend margins [expr {$value - $minimum}]
        }
        if {$high} {
            lappend margins [expr {$maximum - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$worst eq "" || $margin < $worstMargin} {
            set worst $value
            set worstMargin $margin
        }
    }
    return $worst
}

proc sheet::limitText {limit unit} {
    set limit [string map {"at least " "≥ " "at most " "≤ "} $limit]
    regsub -all {([0-9.eE+-]+)} $limit "\\1 $unit" limit
    return $limit
}

# ------------------------------------------------------------------------------
# markdown
# ------------------------------------------------------------------------------

proc sheet::markdown {header rows} {
    set all {}
    foreach row [linsert $rows 0 $header] {
        lappend all [lmap cell $row {string map {| \\|} $cell}]
    }
    set widths [simout::widths $all]
    set lines {}
    set k 0
    foreach row $all {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines "| [join $cells { | }] |"
        if {$k == 0} {
            lappend lines "|[join [lmap width $widths {string repeat - [expr {$width + 2}]}] |]|"
        }
        incr k
    }
    join $lines \n
}

# Replaces every generated block of a document's text and returns the new
# text and the names of the blocks whose contents changed.
proc sheet::fill {text blocks generator} {
    set opening "<!-- generated by $generator: "
    set pattern "[string map {. \\.} $opening](\\w+?) -->\\n(.*?)<!-- end of (\\w+?) -->"
    set changed {}
    set result ""
    set start 0
    set count 0
    while {[regexp -start $start -indices $pattern $text -> nameRange bodyRange endRange]} {
        set name [string range $text {*}$nameRange]
        set ending [string range $text {*}$endRange]
        if {$name ne $ending} {
            fail marker "block $name ends as $ending"
        }
        if {![dict exists $blocks $name]} {
            fail marker "unknown block $name"
        }
        set new "[dict get $blocks $name]\n"
        if {[string range $text {*}$bodyRange] ne $new} {
            lappend changed $name
        }
        append result [string range $text $start [expr {[lindex $bodyRange 0] - 1}]] $new
        set start [expr {[lindex $bodyRange 1] + 1}]
        incr count
    }
    append result [string range $text $start end]
    set openings [llength [regexp -all -inline -indices [string map {. \\.} $opening] $text]]
    if {$count == 0 || $count != $openings} {
        fail marker "$openings generated blocks open and $count close"
    }
    list $result $changed
}
