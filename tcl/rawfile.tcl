# ==============================================================================
# rawfile.tcl              ngspice ASCII raw-file reader
# ==============================================================================

package require Tcl 8.6

namespace eval rawfile {}

# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

# The error code is {RAWFILE kind}: missing, empty, garbled, truncated or vector.
proc rawfile::fail {kind message} {
    return -code error -errorcode [list RAWFILE $kind] $message
}

# ------------------------------------------------------------------------------
# ngspice ASCII raw files
# ------------------------------------------------------------------------------

# Returns a list of plots. Each plot is a dict with the keys name, flags,
# vectors (names in file order) and data (name -> list of {re im}).
proc rawfile::readRaw {path} {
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

proc rawfile::ParsePlot {path lines index} {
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

proc rawfile::ParseValue {path token complex} {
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
proc rawfile::readAc {path} {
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

proc rawfile::vector {plot name} {
    set name [string tolower $name]
    if {![dict exists $plot data $name]} {
        fail vector "vector $name not in plot '[dict get $plot name]'"
    }
    return [dict get $plot data $name]
}

proc rawfile::frequencies {plot} {
    set result {}
    foreach value [vector $plot frequency] {
        lappend result [lindex $value 0]
    }
    return $result
}

# ------------------------------------------------------------------------------
# columns by position
# ------------------------------------------------------------------------------

# The single plot of a file, with its vectors by position: a dict with name,
# names and columns (one list of {re im} for each name). A noise plot with
# every device's share needs this reader, because the kit's resistor sources
# have names with spaces and each PSP device names two sources alike, which
# readRaw's table by name would merge.
proc rawfile::readColumns {path} {
    if {![file isfile $path]} {
        fail missing "raw file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string map {\r ""} $text] \n]

    # header
    set header [dict create]
    set index 0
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
        if {$key eq "Variables"} break
    }
    if {[dict size $header] == 0} {
        fail empty "raw file is empty: $path"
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

    # vector names, tab-separated
    set names {}
    for {set k 0} {$k < $variables} {incr k} {
        set fields [split [string trimleft [lindex $lines $index] \t] \t]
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
    set tokens [regexp -all -inline {\S+} [join [lrange $lines $index end] " "]]
    set needed [expr {$points * ($variables + 1)}]
    if {[llength $tokens] != $needed} {
        fail truncated "$path: [llength $tokens] of $needed values present, one plot expected"
    }
    set columns [lrepeat $variables {}]
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] ne $point} {
            fail garbled "$path: point $point is out of sequence"
        }
        incr position
        for {set k 0} {$k < $variables} {incr k} {
            lset columns $k end+1 [ParseValue $path [lindex $tokens $position] $complex]
            incr position
        }
    }
    dict create name [dict get $header Plotname] names $names columns $columns
}
