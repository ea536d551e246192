# ==============================================================================
# model_bench.tcl          model fit from block runs, and its load step
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] model.tcl]

proc die {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        die "$name is not set"
    }
}
set root    [pwd]
set folder  $env(SIGNOFF_DIR)
set celsius $env(SIGNOFF_TEMP)

# loads of the block runs
set loads {50e-6 200e-6 1e-3 2e-3 5e-3 10e-3}

# ------------------------------------------------------------------------------
# simulator set-up
# ------------------------------------------------------------------------------

# The model is compiled into the run folder, so no run reads another's build.
if {[catch {exec openvaf [file join $root model kusadaptldo.va] \
        -o [file join $folder kusadaptldo.osdi] 2>@1} message]} {
    die "openvaf failed: $message"
}

set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
foreach library {mosvar psp103 psp103_nqs r3_cmc} {
    puts $init "osdi [file join $osdi $library.osdi]"
}
puts $init "osdi [file join $folder kusadaptldo.osdi]"
close $init

# Fills a deck of model/ and runs it in the run folder.
proc simulate {template name substitutions} {
    global root folder env
    set channel [open [file join $root model $template] r]
    set text [read $channel]
    close $channel
    set text [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        {*}$substitutions] $text]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set log [file join $folder $name.log]
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $previous
    if {$status} {
        die "ngspice failed on $name.sp: $message (see $log)"
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            die "$name.sp: $line"
        }
    }
}

proc plot {name} {
    global folder
    lindex [rawfile::readRaw [file join $folder $name.raw]] 0
}

proc acPlot {name} {
    global folder
    rawfile::readAc [file join $folder $name.raw]
}

# ------------------------------------------------------------------------------
# fits
# ------------------------------------------------------------------------------

# The load step of the agreement runs at 3.3 V, so the model is fitted there.
# Where the corner's own supply differs, a second fit at that supply gives the
# pass-gate pole figures and the card that the long records use.
set base $folder
set fits [list step 3.3]
if {abs($env(SIGNOFF_VDD) - 3.3) > 1e-6} {
    lappend fits corner $env(SIGNOFF_VDD)
}

foreach {tag supply} $fits {
    set folder [file join $base fit_$tag]
    file mkdir $folder
    file copy -force [file join $base .spiceinit] $folder

    # pass device and divider

    simulate pass_fit.sp pass_fit [list @SUPPLY@ $supply @HOLD@ [file join $root spice ldo_trim_hold.spice]]
    set divider [plot divider_op]
    set vfb  [model::scalar $divider v(vfb)]
    set idiv [model::scalar $divider i(idiv)]
    set rTop    [expr {(1.2 - $vfb) / $idiv}]
    set rBottom [expr {$vfb / $idiv}]

    # The trim's segments are graded so that the lower part's conductance
    # rises by the same step at each code, which code 15 gives.
    set rBottomTop [expr {[model::scalar $divider v(vfbtop)] / [model::scalar $divider i(idivtop)]}]
    set gStep [expr {(1.0 / $rBottomTop - 1.0 / $rBottom) / 7.0}]
    if {$gStep <= 0.0} {
        die [format "the divider at code 15 is not below the reset code's: %.6g Ohm against %.6g Ohm" \
            $rBottomTop $rBottom]
    }

    # VSG at each load, from the sweep, whose current rises with VSG
    set sweep    [plot pass_dc]
    set vsgSweep [model::reals $sweep vsg]
    set iSweep   [model::reals $sweep i(ipass)]
    set vsgs {}
    foreach load $loads {
        if {[catch {model::sample $iSweep $vsgSweep $load} vsg]} {
            die "the pass device's sweep gives no VSG for [expr {$load * 1e3}] mA: $vsg"
        }
        lappend vsgs $vsg
    }
    set pass [model::ekv $vsgs $loads $celsius]

    # gate capacitance at 1 mA, read at 1 MHz. VSG's AC drive moves the gate
    # down, and the drain's drive moves VOUT up, so the gate current lags.
    set gate [acPlot pass_ac_2]
    set frequencies [rawfile::frequencies $gate]
    set w [expr {2.0 * $model::pi * 1e6}]
    set cGate [expr {-[lindex [model::at $frequencies [rawfile::vector $gate i(igate)] 1e6] 1] / $w}]
    set drain [acPlot pass_acd]
    set cGd   [expr {-[lindex [model::at [rawfile::frequencies $drain] [rawfile::vector $drain i(igate)] 1e6] 1] / $w}]
    set cGs   [expr {$cGate - $cGd}]
    if {$cGd <= 0.0 || $cGs <= 0.0} {
        die [format "pass gate capacitances are not positive: %.3g F to VIN, %.3g F to VOUT" $cGs $cGd]
    }

    # core at each load

    # The design's Miller capacitor. Only gm over C enters the loop, and the fit
    # scales gm with it.
    set cMiller 9.6e-12

    simulate core_fit.sp core_fit [list @VSG@ [join $vsgs " "] @SUPPLY@ $supply]

    set currents {}
    foreach name {gmAmp goAmp gBuf iPull shift roots iCore iHold offset level} {
        set $name {}
    }
    for {set k 0} {$k < [llength $loads]} {incr k} {
        set op [plot core_op_$k]
        # The servo's finite gain leaves up to 71 nA in the pin (ss_cold); 0.5 uA,
        # 5 % of the smallest pull-up, means that it has not settled.
        set residual [model::scalar $op i(ipin)]
        if {abs($residual) > 0.5e-6} {
            die [format "the VFB servo left %.3g A in the core's PG pin at load %d" $residual $k]
        }
        set current [model::scalar $op i(ipass)]
        lappend currents $current
        lappend shift  [model::scalar $op shift]
        lappend roots  [expr {sqrt($current)}]
        lappend iCore  [model::scalar $op i(icore)]
        lappend iHold  [model::scalar $op i(ihold)]
        lappend offset [model::scalar $op offset]
        lappend level  [model::scalar $op level]
        lappend iPull  [expr {-[model::scalar [plot core_pull_$k] i(ipull)]}]

        # EAO load: the Miller divider against a VOUT disturbance
        set out [acPlot core_out_$k]
        set ratio [lindex [model::at [rawfile::frequencies $out] [rawfile::vector $out v(eao)] 1e6] 0]
        if {$ratio <= 0.0 || $ratio >= 1.0} {
            die "EAO follows VOUT by $ratio at 1 MHz, between 0 and 1 expected"
        }
        set cEao [expr {$cMiller * (1.0 / $ratio - 1.0)}]
        if {$k == 2} {
            set cEaoFit $cEao
        }

        # amplifier from VFB to EAO, and the follower into the held gate
        set amp [acPlot core_amp_$k]
        set frequencies [rawfile::frequencies $amp]
        set gains [rawfile::vector $amp v(eao)]
        # VFB up moves EAO up, so the gain is -A of the single-pole form
        set negative {}
        foreach value $gains {
            lappend negative [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]
        }
        lassign [model::singlePole $frequencies $negative 1e5] gmOverC goOverGm
        set gm [expr {$gmOverC * ($cMiller + $cEao)}]
        lappend gmAmp $gm
        lappend goAmp [expr {$goOverGm * $gm}]
        set follower [model::cdiv [model::at $frequencies [rawfile::vector $amp i(ipg)] 1e5] \
                                  [model::at $frequencies $gains 1e5]]
        lappend gBuf [expr {-[lindex $follower 0]}]
    }

    # the core's own PG load and the tracking lag at 10 mA
    set last [expr {[llength $loads] - 1}]
    set gateRun [acPlot core_gate_$last]
    set frequencies [rawfile::frequencies $gateRun]
    set admittance {}
    foreach value [rawfile::vector $gateRun i(ypg)] {
        lappend admittance [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]
    }
    set top [lindex $frequencies end]
    set cPgCore [expr {[lindex [model::at $frequencies $admittance $top] 1] / (2.0 * $model::pi * $top)}]
    set spot 3e6
    lassign [model::at $frequencies $admittance $spot] yr yi
    set track [list [expr {$yr - [lindex $gBuf end]}] \
                    [expr {$yi - 2.0 * $model::pi * $spot * $cPgCore}]]
    set tauTrack [model::lag $track $spot]

    # parameters against the pass current

    lassign [model::line $currents $gmAmp] gmAmp0 gmAmp1
    lassign [model::line $currents $goAmp] goAmp0 goAmp1
    lassign [model::line $currents $gBuf]  gBuf0  gBuf1
    lassign [model::line $currents $iPull] iPull0 iPull1
    lassign [model::line $roots    $shift] shift0 shift1
    lassign [model::line $currents $iCore] iCore0 iCore1
    lassign [model::line $currents $iHold] iHold0 iHold1

    # The output conductance holds EAO's level where the loop sets it with the
    # measured offset: go (EAO - VIN + v_balance) = gm offset.
    set balances {}
    foreach gm $gmAmp go $goAmp v $offset l $level {
        lappend balances [expr {$gm * $v / $go - $l}]
    }
    set vBalance [expr {[tcl::mathop::+ {*}$balances] / [llength $balances]}]

    # the pair's input range, tail over gm, in weak inversion
    set vLinear [expr {2.0 * 1.4 * [model::thermalVoltage $celsius]}]

    set parameters [list \
        is_pass   [dict get $pass is]  vt_pass   [dict get $pass vt]  n_pass [dict get $pass n] \
        cgs_pass  $cGs     cgd_pass  $cGd \
        r_top     $rTop    r_bottom  $rBottom  g_step $gStep \
        gm_amp0   $gmAmp0  gm_amp1   $gmAmp1  go_amp0 $goAmp0  go_amp1 $goAmp1 \
        v_linear  $vLinear v_balance $vBalance c_miller $cMiller c_eao $cEaoFit \
        g_buf0    $gBuf0   g_buf1    $gBuf1   i_pull0 $iPull0  i_pull1 $iPull1 \
        v_shift0  $shift0  v_shift1  $shift1 \
        c_pg      [expr {max($cPgCore - 1e-12, 0.0)}]  tau_track $tauTrack \
        i_core0   $iCore0  i_core1   $iCore1  i_hold0 $iHold0  i_hold1 $iHold1]

    set card ".model kusadaptldo_fit kusadaptldo"
    foreach {name value} $parameters {
        append card [format "\n+ %-10s = %.6g" $name $value]
    }
    set cards($tag) $card
    set channel [open [file join $base model_card_$tag.spice] w]
    puts $channel "* fitted by tcl/model_bench.tcl at corner $env(SIGNOFF_CORNER), VIN $supply V\n$card"
    close $channel

    puts [format "fit at VIN %s V: EKV fit of the pass device, worst current error %.1f %% from 50 uA to 10 mA" \
        $supply [expr {[dict get $pass worst] * 100.0}]]
    foreach {name value} $parameters {
        puts [format "  %-10s %.6g" $name $value]
    }

    # load tracking of the buffer, the technique's own figure, from the model's
    # parameters
    set cPgTotal [expr {$cPgCore + 0.2e-12 + $cGs + $cGd}]
    set gLight   [expr {$gBuf0 + $gBuf1 * 50e-6}]
    set gHeavy   [expr {$gBuf0 + $gBuf1 * 10e-3}]

    # quiescent current of the fitted model at a 50 uA load, as the iq bench
    # counts it: the core's supply, the held bleed, the divider and IBIAS
    set divider [expr {1.2 / ($rTop + $rBottom)}]
    set light   [expr {50e-6 + $divider}]
    set hold    [expr {$iHold0 + $iHold1 * $light}]
    set light   [expr {$light + $hold}]
    set quiescent [expr {$iCore0 + $iCore1 * $light + $hold + $divider + 2e-6}]

    set figures($tag) [list \
        quiescent_fit_ua          [expr {$quiescent * 1e6}] \
        pullup_tracking_ua_per_ma [expr {$iPull1 * 1e3}] \
        pg_pole_ratio             [expr {$gHeavy / $gLight}] \
        pg_pole_50u_mhz           [expr {$gLight / (2.0 * $model::pi * $cPgTotal) / 1e6}] \
        pg_pole_10m_mhz           [expr {$gHeavy / (2.0 * $model::pi * $cPgTotal) / 1e6}]]
}
set folder $base
set own [lindex $fits end-1]
file copy -force [file join $base model_card_$own.spice] [file join $base model_card.spice]

# ------------------------------------------------------------------------------
# load step on the transistors and on the model
# ------------------------------------------------------------------------------

set channel [open [file join $root spice kusadaptldo.spice] r]
set top [read $channel]
close $channel
if {![regexp {(?w)^\.subckt kusadaptldo_held .*?^\.ends kusadaptldo_held} $top level]} {
    die "spice/kusadaptldo.spice holds no kusadaptldo_held subcircuit"
}
set hold [file join $root spice ldo_trim_hold.spice]

simulate step.sp step_transistors [list @DEVICE@ ".include $env(SIGNOFF_NETLIST)\n.include $hold\n$level" \
    @CELL@ kusadaptldo_held @RAW@ step_transistors.raw @OPTRAN@ "optran 1 1 1 0 10u 0"]
set wrapper "$cards(step)\n.subckt kusadaptldo_model VIN VSS VREF IBIAS VOUT\nN1 VIN VSS VREF IBIAS VOUT kusadaptldo_fit\n.ends"
simulate step.sp step_model [list @DEVICE@ $wrapper @CELL@ kusadaptldo_model @RAW@ step_model.raw \
    @OPTRAN@ "optran 1 1 1 100n 10u 0"]

foreach run {transistors model} {
    set wave [plot step_$run]
    set under($run) [expr {1000.0 * [model::undershoot [model::reals $wave time] \
        [model::reals $wave v(vout)] 14e-6 30e-6]}]
}

puts [format "undershoot_transistors_mv = %.3f" $under(transistors)]
puts [format "undershoot_model_mv = %.3f" $under(model)]
puts [format "undershoot_error_pct = %.2f" [model::errorPct $under(model) $under(transistors)]]

# figures of the fit at the corner's own supply
foreach {name value} $figures($own) {
    puts [format "%s = %.3f" $name $value]
}
