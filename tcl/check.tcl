# ==============================================================================
# check.tcl                measurement tests and signoff on every configuration
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set failures {}

# ------------------------------------------------------------------ tcltest
# A failing case that is listed in tests/misses is reported but does not fail
# the check. Any other failure does.

set misses {}
if {[file exists tests/misses]} {
    set stream [open tests/misses]
    foreach line [split [read $stream] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} {
            lappend misses $name
        }
    }
    close $stream
}

# The runner exits non-zero when a case fails, so its totals decide, not its status.
catch {exec tclsh tests/all.tcl 2>@1} output
puts $output
set passed 0
set failed 0
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
    lappend failures "tests/all.tcl printed no totals"
} elseif {$total == 0 || $skipped > 0} {
    lappend failures "tests/all.tcl ran $total cases and skipped $skipped"
}
set unlisted {}
foreach {-> name} [regexp -all -inline {==== (\S+) \S.*? FAILED} $output] {
    if {$name ni $misses} {
        lappend unlisted $name
    }
}
if {[llength $unlisted] > 0} {
    lappend failures "failing cases not listed in tests/misses: [join $unlisted {, }]"
}
foreach name $misses {
    puts "listed miss: $name"
}

# ------------------------------------------------------------------ signoff

set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} {
    lappend failures "no configuration in signoff/"
}
foreach config $configs {
    puts "\n== signoff run $config"
    set log build/check/[file rootname [file tail $config]].log
    file mkdir [file dirname $log]
    catch {exec signoff run $config >& $log}
    set stream [open $log]
    set text [string trimright [read $stream]]
    close $stream
    puts $text
    set verdict [lindex [split $text \n] end]
    if {![regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]} {
        lappend failures "$config: $verdict"
    }
}

# ------------------------------------------------------------------ datasheet
# The generated tables of the datasheet and the README must be those of this
# run, so a change to the circuit or a bench needs make datasheet.

puts "\n== datasheet"
if {[catch {exec tclsh tcl/datasheet.tcl --compare 2>@1} output]} {
    puts $output
    lappend failures "the datasheet's tables are not those of this run"
} else {
    puts $output
}

# ------------------------------------------------------------------ pending rows

puts "\n== signoff/pending"
if {[file exists signoff/pending]} {
    set stream [open signoff/pending]
    puts [string trimright [read $stream]]
    close $stream
} else {
    puts "(none)"
}

# ------------------------------------------------------------------ verdict

puts ""
foreach failure $failures {
    puts "FAILED: $failure"
}
puts "check: [expr {$passed}] passed, [expr {$failed + [llength $failures]}] failed"
exit [expr {[llength $failures] > 0}]
