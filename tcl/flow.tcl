# ==============================================================================
# flow.tcl                 stock OpenROAD flow of the trim logic
# ==============================================================================

proc die {message} {
    puts stderr "flow: $message"
    exit 1
}

set root  [file dirname [file dirname [file normalize [info script]]]]
set work  [file join $root build flow]
set flow  [expr {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne "" ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set pdk   [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set cores 3

# tools and kit
foreach tool {make yosys openroad klayout timeout} {
    if {[auto_execok $tool] eq ""} {
        die "$tool is not on PATH"
    }
}
if {![file isdirectory [file join $flow platforms ihp-sg13g2]]} {
    die "no ihp-sg13g2 platform under $flow"
}
set libraries [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set views {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
dict for {corner view} $views {
    if {![file readable [file join $libraries $view]]} {
        die "missing $view under $libraries"
    }
}

# ------------------------------------------------------------------------------
# stock flow
# ------------------------------------------------------------------------------

file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set start [clock milliseconds]
if {[catch {exec timeout 1800 make -C $flow DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work FLOW_HOME=$flow PDK_ROOT=$pdk NUM_CORES=$cores finish >& $log}]} {
    die "the flow failed (see $log)"
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

set results [file join $work results ihp-sg13g2 ldo_trim base]
set logs    [file join $work logs ihp-sg13g2 ldo_trim base]
foreach name {6_final.odb 6_final.spef 6_final.v} {
    if {![file exists [file join $results $name]]} {
        die "the flow wrote no $name"
    }
}

# router violations
set metrics [file join $logs 5_2_route.json]
if {[catch {open $metrics r} channel]} {
    die "no detailed-route metrics in $metrics"
}
set text [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> violations]} {
    die "no violation count in $metrics"
}

# ------------------------------------------------------------------------------
# slack at each corner
# ------------------------------------------------------------------------------
# One session for each corner on the routed database and its extraction, with
# the committed SDC and its derates.

set template {
    read_db @DATABASE@
    read_liberty @LIBERTY@
    read_sdc @SDC@
    set_propagated_clock [all_clocks]
    set sta_recovery_removal_checks_enabled 1
    read_spef @PARASITICS@
    report_checks -path_delay min_max -format full_clock_expanded
    puts "setup_slack = [sta::worst_slack -max]"
    puts "hold_slack = [sta::worst_slack -min]"
}
dict for {corner view} $views {
    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    puts $channel [string map [list @DATABASE@ [file join $results 6_final.odb] \
        @LIBERTY@ [file join $libraries $view] @SDC@ [file join $root flow ldo_trim.sdc] \
        @PARASITICS@ [file join $results 6_final.spef]] $template]
    close $channel

    set log [file join $work sta_$corner.log]
    if {[catch {exec timeout 300 openroad -no_init -exit $script >& $log}]} {
        die "timing at $corner failed (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack = (\\S+)\$" $text -> value] || ![string is double -strict $value]
                || abs($value) > 1e6} {
            die "no $check slack at $corner (see $log)"
        }
        set slack($check,$corner) $value
    }
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

puts [format "flow_seconds = %.0f" $seconds]
puts "router_violations = $violations"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_slack_%s_ns = %.3f" $check $corner $slack($check,$corner)]
    }
}
puts [format "worst_slack_ns = %.3f" [tcl::mathfunc::min {*}[lmap key [array names slack] {set slack($key)}]]]
