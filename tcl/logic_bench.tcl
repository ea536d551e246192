# ==============================================================================
# logic_bench.tcl          Icarus runs of the trim logic testbenches
# ==============================================================================

proc die {message} {
    puts stderr "logic: $message"
    exit 1
}

# testbench and figure of each run
set benches {
    function {ldo_trim_tb       failures}
    reset    {ldo_trim_reset_tb unknown_outputs}
}
set bench [lindex $argv 0]
if {$argc != 1 || ![dict exists $benches $bench]} {
    die "usage: tclsh tcl/logic_bench.tcl function|reset"
}
lassign [dict get $benches $bench] top figure

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file join $env(SIGNOFF_DIR) logic_$bench]
} else {
    set folder [file join $root build logic $bench]
}
file mkdir $folder

# tools and cell models
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        die "$tool is not on PATH"
    }
}
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set sources [list [file join $root rtl ldo_trim.sv] [file join $root rtl $top.sv] \
                  [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v]]
foreach source $sources {
    if {![file readable $source]} {
        die "missing $source"
    }
}

# compile
# The kit's models draw "sorry" notes for their edge-sensitive ifnone paths.
# Icarus skips those timing paths, and the cells keep their function.
set image [file join $folder $top.vvp]
set log   [file join $folder compile.log]
file delete $image
if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources >& $log}] || ![file exists $image]} {
    die "iverilog failed on $top (see $log)"
}

# run
# The testbench has its own watchdog in simulated time; the wall-clock limit
# catches a run that never advances time.
set log [file join $folder run.log]
set status [catch {exec timeout 120 vvp -n $image >& $log} message options]
set channel [open $log r]
set text [read $channel]
close $channel
if {$status} {
    set code [lindex [dict get $options -errorcode] 2]
    if {$code eq "124"} {
        die "vvp timed out on $top (see $log)"
    }
    die "vvp failed on $top: [string trim $message] (see $log)"
}

# figure
foreach line [split $text \n] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}
set found [regexp -all -line -inline "^$figure = (\\d+)\\s*\$" $text]
if {[llength $found] != 2} {
    die "$top printed no single $figure line (see $log)"
}
puts "$figure = [lindex $found 1]"
