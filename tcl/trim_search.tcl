# ==============================================================================
# trim_search.tcl          trim search through the serial port
# ==============================================================================

set root [pwd]
source [file join $root tcl trim.tcl]

proc die {message} {
    puts stderr "trim_search: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        die "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set move   0
if {[info exists env(SIGNOFF_MOVE)]} {
    set move $env(SIGNOFF_MOVE)
}

set target  1.2
set codes   16
set reset_code 8
set step    0.0023
set first   0.6e-6
set spacing 3.1e-6
set period  100e-9

# ------------------------------------------------------------------------------
# simulator set-up
# ------------------------------------------------------------------------------

set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
foreach library {mosvar psp103 psp103_nqs r3_cmc} {
    puts $init "osdi [file join $osdi $library.osdi]"
}
close $init

set channel [open [file join $root spice kusadaptldo.spice] r]
set text [read $channel]
close $channel
if {![regexp {(?w)^\.subckt kusadaptldo .*?^\.ends kusadaptldo} $text top]} {
    die "spice/kusadaptldo.spice holds no kusadaptldo subcircuit"
}

set channel [open [file join $root benches trim_search.sp] r]
set template [read $channel]
close $channel

# ------------------------------------------------------------------------------
# serial writes
# ------------------------------------------------------------------------------

# PWL points of SCK, SDI and LOAD for one write of each code at its time:
# four bits MSB first on rising edges, then a fifth edge with LOAD high.
proc waves {writes} {
    global period
    set half [expr {$period / 2.0}]
    set edge 0.1e-9
    set sck  {0 0}
    set sdi  {0 0}
    set load {0 0}
    foreach {code start} $writes {
        for {set n 0} {$n < 5} {incr n} {
            set rise [expr {$start + $n * $period}]
            lappend sck [expr {$rise - $edge}] 0 $rise 1.2 \
                [expr {$rise + $half - $edge}] 1.2 [expr {$rise + $half}] 0
        }
        for {set n 0} {$n < 4} {incr n} {
            set level [expr {(($code >> (3 - $n)) & 1) * 1.2}]
            set change [expr {$start + $n * $period - $half}]
            lappend sdi [expr {$change - $edge}] [lindex $sdi end] $change $level
        }
        set change [expr {$start + 3.5 * $period}]
        lappend sdi [expr {$change - $edge}] [lindex $sdi end] $change 0
        lappend load [expr {$change - $edge}] 0 $change 1.2 \
            [expr {$change + $period - $edge}] 1.2 [expr {$change + $period}] 0
    }
    list [join [lmap value $sck {format %.6g $value}]] \
        [join [lmap value $sdi {format %.6g $value}]] \
        [join [lmap value $load {format %.6g $value}]]
}

# Runs one deck and returns ngspice's output, or "" when the transient
# stopped with "timestep too small".
proc simulate {name deck} {
    global folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    set log [file join $folder $name.log]
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $previous
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {[string match "*Timestep too small*" $output]} {
        return ""
    }
    if {$status} {
        die "ngspice failed on $name.sp: $message (see $log)"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            die "$name.sp: $line"
        }
    }
    return $output
}

# Writes each code of the list in turn and returns VOUT after each, and VOUT
# at the reset code before the first write.
proc sweep {name list supply temperature} {
    global first spacing template top env
    set writes {}
    set measures {}
    set index 0
    foreach code $list {
        set start [expr {$first + $index * $spacing}]
        lappend writes $code $start
        lappend measures [format "meas tran vout_code_%d avg v(vout) from=%.6g to=%.6g" \
            $index [expr {$start + 2.0e-6}] [expr {$start + 3.0e-6}]]
        incr index
    }
    lassign [waves $writes] sck sdi load
    set temp ""
    if {$temperature ne ""} {
        set temp "option temp=$temperature"
    }
    set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @TOP@ $top @SUPPLY@ $supply @SCK@ $sck @SDI@ $sdi @LOAD@ $load @TEMP@ $temp \
        @END@ [format %.6g [expr {$first + $index * $spacing}]] \
        @MEASURES@ [join $measures \n]] $template]

    # Gear-2 first. Where the register's cells stop it, Backward Euler with
    # 1 fF on every node carries the run (design notes, section 32).
    set output [simulate $name [string map {@OPTIONS@ ""} $deck]]
    if {$output eq ""} {
        set output [simulate ${name}_euler [string map {@OPTIONS@ ".options cshunt=1e-15 maxord=1"} $deck]]
    }
    if {$output eq ""} {
        die "$name.sp stops with 'timestep too small' under Gear-2 and Backward Euler"
    }
    if {[catch {trim::readLog $output vout_code [llength $list]} volts]} {
        die "$name.sp: $volts"
    }
    if {[catch {trim::readValue $output vout_reset} reset]} {
        die "$name.sp: $reset"
    }
    list $volts $reset
}

# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------
# Every run starts at the reset code, whose VOUT it reads before the write.
# The first write goes to the code that the design's 0.23 % step predicts,
# and each further write to the neighbour on the target's side, until two
# neighbouring codes bracket the target or an end is reached.

set volts [dict create]
proc measure {code} {
    global volts env reset
    if {![dict exists $volts $code]} {
        lassign [sweep code_$code [list $code] $env(SIGNOFF_VDD) ""] written reset
        dict set volts $code [lindex $written 0]
    }
    dict get $volts $code
}

lassign [sweep reset {} $env(SIGNOFF_VDD) ""] - reset
dict set volts $reset_code $reset
set code [expr {int(round($reset_code + ($target / $reset - 1.0) / $step))}]
set code [expr {max(0, min($codes - 1, $code))}]
while 1 {
    if {[measure $code] < $target} {
        set next [expr {$code + 1}]
    } else {
        set next [expr {$code - 1}]
    }
    if {$next < 0 || $next >= $codes} {
        break
    }
    set bracketed [expr {([measure $next] < $target) != ([dict get $volts $code] < $target)}]
    set code $next
    if {$bracketed} {
        break
    }
}

if {[catch {trim::nearest $volts $target} best]} {
    die $best
}
puts [format "codes_written = %d" [expr {[dict size $volts] - 1}]]
puts [format "trimmed_vout = %.6f" [dict get $volts $best]]
puts [format "untrimmed_error_pct = %.4f" [expr {($reset / $target - 1.0) * 100.0}]]
puts [format "trim_code = %d" $best]
puts [format "trimmed_error_pct = %.4f" [expr {abs([dict get $volts $best] / $target - 1.0) * 100.0}]]
puts [format "code_margin = %d" [expr {min($best, $codes - 1 - $best)}]]

# ------------------------------------------------------------------------------
# trimmed part at the other temperatures and supplies
# ------------------------------------------------------------------------------
# The part keeps its process and mismatch. It is powered up again at each
# end of the temperature and supply ranges, reset, and given its code.

if {$move} {
    foreach {label temperature supply} {cold -40 2.5 hot 125 3.6} {
        lassign [sweep moved_$label [list $best] $supply $temperature] moved
        puts [format "moved_%s_error_pct = %.4f" $label [expr {([lindex $moved 0] / $target - 1.0) * 100.0}]]
    }
}
