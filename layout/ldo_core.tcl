# ==============================================================================
# ldo_core.tcl             drawn core of kusadaptldo for Magic
# ==============================================================================

snap internal
# ---------------------------------------------------------------- shapes
proc r2 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [r2 $x1]um [r2 $y1]um [r2 $x2]um [r2 $y2]um
    paint $layer
}

# via of level n (1: Metal1 to Metal2 ... 4: Metal4 to Metal5) centred at x y;
# the lower metal is extended east and west, the upper north and south
proc via {n x y {wx 0.2} {wy 0.2}} {
    set lower [lindex {- m1 m2 m3 m4} $n]
    set upper [lindex {- m2 m3 m4 m5} $n]
    set x1 [expr {$x - $wx / 2.0}]
    set x2 [expr {$x + $wx / 2.0}]
    set y1 [expr {$y - $wy / 2.0}]
    set y2 [expr {$y + $wy / 2.0}]
    rect via$n $x1 $y1 $x2 $y2
    rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.005}] [expr {$x2 + 0.05}] [expr {$y2 + 0.005}]
    rect $upper [expr {$x1 - 0.005}] [expr {$y1 - 0.05}] [expr {$x2 + 0.005}] [expr {$y2 + 0.05}]
}

# ---------------------------------------------------------------- generated devices
# The kit's generator draws the device; getcell then puts its cell origin
# (the gate centre of a MOS, the body centre of a resistor or capacitor) at x y.
proc gen {device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device DEVTMP {*}$args
    select cell DEVTMP
    set def [instance list celldef DEVTMP]
    delete
    box values [r2 $x]um [r2 $y]um [r2 $x]um [r2 $y]um
    getcell $def child 0 0
    set bb [box values]
    select clear
    return $bb
}

# A MOS with gate contacts top and bottom, joined on Metal2, drain and source
# strips on Metal2 cut short of the gate bars, and a body strip on the left
# side of its guard ring. Strip i is a drain for even i.
proc mos {type w l nf x y} {
    set hv [expr {$w / 2.0 - 0.22}]
    set cov [expr {int(floor(100.0 * 2.0 * $hv / ($w - 0.15)))}]
    if {$cov > 100} { set cov 100 }
    set bb [gen sg13_hv_$type $x $y w $w l $l nf $nf guard 1 topc 1 botc 1 conn_gates 1 \
        viasrc $cov viadrn $cov viagate 100 viagl 100]
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set hs [expr {($w - 0.15) / 2.0 * $cov / 100.0}]
    set body [expr {[lindex $strips 0] - 0.51}]
    # Metal2 area rule on short strips
    if {0.2 * (2.0 * $hs + 0.09) < 0.15} {
        foreach sx $strips { rect m2 [expr {$sx - 0.15}] [expr {$y - $hs - 0.045}] [expr {$sx + 0.15}] [expr {$y + $hs + 0.045}] }
    }
    return [dict create type $type w $w l $l nf $nf x $x y $y strips $strips pitch $pitch \
        hs $hs yg [expr {$y + $w / 2.0 + 0.22}] yb [expr {$y - $w / 2.0 - 0.22}] \
        body $body bbox $bb]
}

# ---------------------------------------------------------------- trunks
# Every net of a block runs on one vertical Metal4 trunk left of the devices.
# Devices reach it on horizontal Metal3 bars; the trunk spans its bars.
proc trunks {nets x0 {pitch 1.4} {widths {}}} {
    global trunkx trunkw span
    array unset trunkx; array unset trunkw; array unset span
    set x $x0
    foreach net $nets {
        set w 0.6
        if {[dict exists $widths $net]} { set w [dict get $widths $net] }
        set x [expr {$x - $w / 2.0}]
        set trunkx($net) $x
        set trunkw($net) $w
        set x [expr {$x - $w / 2.0 - ($pitch - 0.6)}]
    }
}

# Metal3 bar at y from x to the net's trunk, with its via
proc tie {net y x} {
    global trunkx span
    set tx $trunkx($net)
    rect m3 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via 3 $tx $y
    lappend span($net) $y
}

# Draw the trunks: a port's from its lowest bar up to ytop, where it meets
# the core's channel and carries its label; an internal net's only between
# its lowest and highest bars, so that it carries no more wire than it needs.
proc draw_trunks {ytop {ports {}}} {
    global trunkx trunkw span
    set pins {}
    foreach net [array names trunkx] {
        if {![info exists span($net)]} { error "net $net has no connection" }
        set ys [lsort -real $span($net)]
        set y1 [expr {[lindex $ys 0] - 0.4}]
        set y2 [expr {[lsearch $ports $net] >= 0 ? $ytop : [lindex $ys end] + 0.4}]
        set x $trunkx($net)
        set hw [expr {$trunkw($net) / 2.0}]
        rect m4 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
        if {[lsearch $ports $net] >= 0} {
            box values [r2 [expr {$x - $hw}]]um [r2 [expr {$ytop - 1}]]um [r2 [expr {$x + $hw}]]um [r2 $ytop]um
            label $net FreeSans 0.5 0 0 0 c metal4
            select area label
            port make
            select clear
            dict set pins $net [list $x $trunkw($net)]
        }
    }
    return $pins
}

# ---------------------------------------------------------------- device straps
# units: list of mos dicts in one row, nets: list of {d g s b} per unit.
# A gate net of "dummy" ties that unit's gate to its first strip.
# Drain, source and body nets each get one Metal3 bar level across the row
# inside the strip band; the first gate net uses the top gate bars, a second
# one the bottom gate bars.
proc strap {units nets} {
    set u0 [lindex $units 0]
    set y [dict get $u0 y]
    set hs [dict get $u0 hs]
    set xmax 0

    # drain, source and body levels
    set band {}
    set gates {}
    foreach u $units n $nets {
        lassign $n d g s b
        foreach net [list $d $s $b] { if {[lsearch $band $net] < 0} { lappend band $net } }
        if {$g ne "dummy" && [lsearch $gates $g] < 0} { lappend gates $g }
    }
    if {[llength $gates] > 2} { error "more than two gate nets in one row" }
    set nlev [llength $band]
    set room [expr {2.0 * $hs - 0.3}]
    if {$nlev > 1 && $room < 0.55 * ($nlev - 1)} {
        if {[llength $units] != 1} { error "strip band too short for $nlev levels" }
        return [strap_narrow $u0 [lindex $nets 0]]
    }
    set level {}
    set i 0
    foreach net $band {
        if {$nlev == 1} { set ly $y } else { set ly [expr {$y - $room / 2.0 + $i * $room / ($nlev - 1)}] }
        dict set level $net $ly
        incr i
    }

    # vias on the strips, then one bar per level
    set reach {}
    foreach u $units n $nets {
        lassign $n d g s b
        set i 0
        foreach sx [dict get $u strips] {
            set net [expr {$i % 2 == 0 ? $d : $s}]
            set ly [dict get $level $net]
            via 2 $sx $ly
            dict lappend reach $net $sx
            incr i
        }
        set ly [dict get $level $b]
        via 2 [dict get $u body] $ly
        dict lappend reach $b [dict get $u body]
        if {$g eq "dummy"} {
            set sx [lindex [dict get $u strips] 0]
            rect m2 [expr {$sx - 0.15}] [expr {$y + $hs}] [expr {$sx + [dict get $u pitch] / 2.0}] [expr {[dict get $u yg] + 0.145}]
        } else {
            set gi [lsearch $gates $g]
            set gy [expr {$gi == 0 ? [dict get $u yg] : [dict get $u yb]}]
            set gx [expr {[lindex [dict get $u strips] 0] + [dict get $u pitch] / 2.0}]
            set xs [dict get $u strips]
            for {set k 0} {$k < [dict get $u nf]} {incr k} {
                via 2 [expr {[lindex $xs $k] + [dict get $u pitch] / 2.0}] $gy [expr {max(0.2, [dict get $u l] - 0.2)}] 0.2
            }
            dict lappend reach "gate$gi" [lindex $xs end]
        }
    }
    foreach net $band {
        tie $net [dict get $level $net] [tcl::mathfunc::max {*}[dict get $reach $net]]
    }
    foreach g $gates gi {0 1} {
        if {$g eq ""} continue
        set gy [expr {$gi == 0 ? [dict get $u0 yg] : [dict get $u0 yb]}]
        tie $g $gy [tcl::mathfunc::max {*}[dict get $reach "gate$gi"]]
    }
    return $level
}

# one short device: drain bar at the centre, body bar below it on the body
# strip, source lifted on Metal4 over the guard ring to its own bar. The
# Metal3 landing under the lifted source gets a 0.4 um pad for the M3.d
# area rule.
proc strap_narrow {u n} {
    lassign $n d g s b
    set y [dict get $u y]
    lassign [dict get $u strips] xd xs
    via 2 $xd $y
    tie $d $y $xd
    via 2 [dict get $u body] [expr {$y - [dict get $u w] / 2.0 - 0.2}]
    tie $b [expr {$y - [dict get $u w] / 2.0 - 0.2}] [dict get $u body]
    via 2 [expr {$xd + [dict get $u pitch] / 2.0}] [dict get $u yg] [expr {max(0.2, [dict get $u l] - 0.2)}] 0.2
    tie $g [dict get $u yg] [expr {$xd + [dict get $u pitch] / 2.0}]
    set top [expr {[lindex [dict get $u bbox] 3] + 0.6}]
    via 2 $xs $y
    via 3 $xs $y
    rect m3 [expr {$xs - 0.2}] [expr {$y - 0.2}] [expr {$xs + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$xs - 0.15}] [expr {$y - 0.15}] [expr {$xs + 0.15}] [expr {$top + 0.15}]
    via 3 $xs $top
    tie $s $top $xs
}

# ---------------------------------------------------------------- upper ties
# Metal5 bar at y from x to the net's trunk, with a via down to it
proc tie5 {net y x {h 1.0}} {
    global trunkx span
    set tx $trunkx($net)
    set hh [expr {$h / 2.0}]
    rect m5 [expr {$tx - 0.3}] [expr {$y - $hh}] $x [expr {$y + $hh}]
    via 4 $tx $y
    lappend span($net) $y
}

# TopMetal1 bar at y from x to the net's trunk, down through TopVia1 and
# Metal5 to it
proc tie6 {net y x} {
    global trunkx span
    set tx $trunkx($net)
    rect m6 [expr {$tx - 1.2}] [expr {$y - 0.9}] $x [expr {$y + 0.9}]
    rect m5 [expr {$tx - 0.6}] [expr {$y - 0.6}] [expr {$tx + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$tx - 0.45}] [expr {$y - 0.45}] [expr {$tx + 0.45}] [expr {$y + 0.45}]
    via 4 $tx $y
    lappend span($net) $y
}

# ---------------------------------------------------------------- MIM arrays
# nx by ny units of side a, cell origins on a grid of a + gap from x y (lower
# left unit's centre). Bottom plates are joined on Metal5 and top plates on
# TopMetal1 across the gaps. Returns the array's outline.
proc mim {a nx ny x y {gap 3.0}} {
    set p [expr {$a + $gap}]
    set h [expr {$a / 2.0 + 0.6}]
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            gen cap_cmim [expr {$x + $i * $p}] [expr {$y + $j * $p}] w $a l $a
        }
    }
    set x1 [expr {$x - $h}]
    set y1 [expr {$y - $h}]
    set x2 [expr {$x + ($nx - 1) * $p + $h}]
    set y2 [expr {$y + ($ny - 1) * $p + $h}]
    rect m5 $x1 $y1 $x2 $y2
    set t [expr {$a / 2.0 - 0.2}]
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set cx [expr {$x + $i * $p}]
            set cy [expr {$y + $j * $p}]
            if {$i < $nx - 1} { rect m6 $cx [expr {$cy - 3}] [expr {$cx + $p}] [expr {$cy + 3}] }
            if {$j < $ny - 1} { rect m6 [expr {$cx - 3}] $cy [expr {$cx + 3}] [expr {$cy + $p}] }
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# ---------------------------------------------------------------- row helpers
# n identical units side by side, centred on xc
proc unit_row {type w l nf n xc y {gap 0.6}} {
    set frame [expr {$type eq "nmos" ? 1.94 : 2.56}]
    set pitch [expr {ceil(($nf * ($l + 0.38) + $frame + $gap) * 50.0 - 1e-6) / 50.0}]
    set units {}
    for {set i 0} {$i < $n} {incr i} {
        lappend units [mos $type $w $l $nf [expr {$xc + ($i - ($n - 1) / 2.0) * $pitch}] $y]
    }
    return $units
}

# centre y of the next row up the column, gap above the last ring
proc next_row {height gap} {
    global edge
    set y [expr {$edge + $gap + $height / 2.0}]
    set edge [expr {$edge + $gap + $height}]
    return $y
}

# one net list per unit from a pattern of letters and a map of letter to nets
proc unit_nets {pattern map} {
    set nets {}
    foreach letter [split $pattern ""] { lappend nets [dict get $map $letter] }
    return $nets
}


# ---------------------------------------------------------------- device rows
# MOS units of one type and finger width placed left to right from x with
# gap between their bounding boxes; specs is a list of {l nf}.
proc mos_row {type w specs x y {gap 0.6}} {
    set margin [expr {$type eq "pmos" ? 1.28 : 0.97}]
    set units {}
    foreach spec $specs {
        lassign $spec l nf
        set half [expr {$nf * ($l + 0.38) / 2.0 + $margin}]
        lappend units [mos $type $w $l $nf [expr {$x + $half}] $y]
        set x [expr {$x + 2.0 * $half + $gap}]
    }
    return $units
}

# half height of a MOS bounding box
proc mos_half {type w} {
    return [expr {$w / 2.0 + ($type eq "pmos" ? 1.36 : 1.05)}]
}

# wide Metal3 bar from the trunk to x for a high-current net, centred at y,
# with a via array into the trunk
proc heavy {net y x {h 1.0}} {
    global trunkx trunkw span
    set tx $trunkx($net)
    rect m3 [expr {$tx - 0.15}] [expr {$y - $h / 2.0}] $x [expr {$y + $h / 2.0}]
    via 3 $tx $y [expr {$trunkw($net) - 0.4}] [expr {$h - 0.4}]
    lappend span($net) $y
}

# Metal2 pad at x y lifted to a Metal5 bar at y + dy, tied to the net's
# trunk; the rise runs on Metal4 at x
proc lift {net x y dy} {
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    via 2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via 3 $x $y
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + $dy + 0.25}]
    via 4 $x [expr {$y + $dy}]
    tie5 $net [expr {$y + $dy}] $x 0.5
}

# rhigh serpentine of nx legs (nx even) centred at x y, both terminal pads
# at the bottom. rise is a list of three offsets for the Metal5 bars of the
# left pad, the right pad (both from the pad row) and the body (from y), so
# that resistors side by side keep their bars apart. Returns the top edge.
proc snake {a b body nx l x y rise} {
    set parent [cellname list self]
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh DEVTMP w 0.5 l $l nx $nx snake 1 bar 0 viagl 100
    select cell DEVTMP
    set def [instance list celldef DEVTMP]
    delete

    # The generator leaves a 0.13 um gap between the last leg and its end
    # head, so the poly bridge is painted into the device cell here.
    set half [expr {($nx - 1) * 0.49}]
    load $def
    rect poly [expr {$half - 0.25}] [expr {-$l / 2.0 - 0.05}] [expr {$half + 0.25}] [expr {-$l / 2.0 + 0.115}]
    load $parent
    box values [r2 $x]um [r2 $y]um [r2 $x]um [r2 $y]um
    getcell $def child 0 0
    select clear

    # terminals and body
    set ypad [expr {$y - $l / 2.0 - 0.125}]
    lassign $rise ra rb rbody
    lift $a [expr {$x - $half}] $ypad $ra
    lift $b [expr {$x + $half}] $ypad $rb
    lift $body [expr {$x - $half - 0.81}] [expr {$y + $rbody}] 0
    return [expr {$y + $l / 2.0 + 1.335}]
}

# ================================================================ blocks
# Each block is a cell of its own: devices in a column, trunks on its left,
# every port trunk ending at the cell's top edge. A block proc returns its
# ports (trunk x and width) and its top edge.

# ---------------------------------------------------------------- buffer
proc block_buffer {} {
    load ldo_buffer
    set follower [mos pmos 10 0.45 20 12 8]
    set pullup   [mos pmos 4 2 3 12 24]
    trunks {VIN VSS EAO PG PBIAS} 1 1.4 {VIN 1.0 VSS 1.0 PG 1.0}
    strap [list $follower] {{VSS EAO PG PG}}
    strap [list $pullup]   {{PG PBIAS VIN VIN}}
    return [list [draw_trunks 30 {VIN VSS EAO PG PBIAS}] 30]
}

# ---------------------------------------------------------------- compensation
# rppd terminals are Metal2 bars at y +-3.99 about the cell origin; its body
# strip is 4.56 left of it.
proc block_compensation {} {
    load ldo_compensation
    gen rppd 10 6 w 8 l 7.5 bar 0 viagl 100
    trunks {VSS EAO CZ VOUT} 3 1.6 {VOUT 1.0}
    via 2 13 2.01
    tie EAO 2.01 13
    via 2 13 9.99
    tie CZ 9.99 13
    via 2 5.44 6
    tie VSS 6 5.44
    set outline [mim 26.5 3 3 34 30]
    tie5 VOUT 60 [lindex $outline 0]
    tie6 CZ 62.5 [expr {[lindex $outline 0] + 13.75}]
    return [list [draw_trunks 105 {VSS EAO VOUT}] 105]
}

# ---------------------------------------------------------------- supply feedforward
# The sink mirror row interleaves XM4 between the two halves of XM11. XC2
# sits beside the short PMOS rows, the SENSE array to the right of the column.
proc block_supply_feedforward {} {
    load ldo_supply_feedforward

    # sink mirror and cascodes
    set sink_a   [mos nmos 10 2 4   6.73  7.0]
    set mirror   [mos nmos 10 2 4  19.19  7.0]
    set sink_b   [mos nmos 10 2 4  31.65  7.0]
    set fall     [mos nmos 10 1 4   4.73 21.1]
    set cascode  [mos nmos 10 1 8  15.95 21.1]
    set replica  [mos nmos 1  4 1   4.16 30.7]

    # sensors and sources
    set rise     [mos pmos 10 1 5   5.73 42.4]
    set sensor   [mos pmos 10 1 5  16.19 42.4]
    set source   [mos pmos 10 1 10  30.1 42.4]
    set stack    [mos pmos 5  1 5   5.73 54.6]
    set diode    [mos pmos 5  1 5  16.19 54.6]
    set pg       [mos pmos 5  1 5   5.73 64.3]

    trunks {VIN VSS EAO PG NBIAS SENSE FALL REPLICA SINK STACK CASCODE} 0 1.4 {VIN 1.5 VSS 1.5}
    strap [list $sink_a $mirror $sink_b] {{CASCODE SINK VSS VSS} {SINK SINK VSS VSS} {CASCODE SINK VSS VSS}}
    strap [list $fall $cascode] {{FALL FALL SINK VSS} {EAO FALL CASCODE VSS}}
    strap [list $replica] {{REPLICA NBIAS VSS VSS}}
    strap [list $rise $sensor $source] {{SENSE SENSE VIN VIN} {FALL REPLICA SENSE VIN} {EAO SENSE VIN VIN}}
    strap [list $stack $diode] {{STACK STACK VIN VIN} {REPLICA REPLICA STACK VIN}}
    strap [list $pg] {{PG SENSE VIN VIN}}

    # capacitors
    set replica_cap [mim 18 1 1 32.1 59.4]
    tie5 REPLICA 55.0 [lindex $replica_cap 0]
    tie6 VIN 63.0 32.1
    set sense_cap [mim 28.85 2 2 59.7 15.98]
    tie6 SENSE 15.98 59.7
    tie5 VSS 31.9 [lindex $sense_cap 0]

    set ytop 70
    return [list [draw_trunks $ytop {VIN VSS NBIAS EAO PG}] $ytop]
}

# ---------------------------------------------------------------- amplifier and bias
# The rhigh is 20 separate segments of 18.5 um joined in series on Metal2;
# the generator's snake extracts with both ends on one net. Pads of the
# segments lie 0.98 apart at +-9.49 about the cell origin.
proc block_amp_bias {} {
    global edge
    load ldo_amp_bias
    set xc    37.6
    set edge  0
    set dummy {VSS dummy VSS VSS}
    trunks {VSS TAIL NSENSE PBIAS NBIAS IBIAS NHOLD VOUT VFB VREF MIR EAO SENSE PG VIN} 0 1.4 \
        {VIN 1.5 VSS 1.5 PG 1.0}

    # held bleed in two halves
    foreach half {0 1} {
        set bleed [mos nmos 8 2 20 25.8 [next_row 10.1 [expr {$half ? 2.0 : 0.0}]]]
        strap [list $bleed] {{VOUT NHOLD VSS VSS}}
    }

    # input filter rppd and hold rhigh
    set y  [next_row 22.9 2.5]
    set xp 2.6
    gen rppd $xp $y w 1 l 20 bar 0 viagl 100
    via 2 $xp [expr {$y - 10.24}]
    tie IBIAS [expr {$y - 10.24}] $xp
    via 2 $xp [expr {$y + 10.24}]
    tie NBIAS [expr {$y + 10.24}] $xp
    via 2 [expr {$xp - 1.06}] $y
    tie VSS $y [expr {$xp - 1.06}]

    set xr 16.8
    gen rhigh $xr $y w 0.5 l 18.5 nx 20 bar 0 viagl 100
    for {set i 0} {$i < 19} {incr i} {
        set px [expr {$xr - 9.31 + 0.98 * $i}]
        set py [expr {$i % 2 == 0 ? $y + 9.49 : $y - 9.49}]
        rect m2 [expr {$px - 0.18}] [expr {$py - 0.185}] [expr {$px + 1.16}] [expr {$py + 0.185}]
    }
    set ya [expr {$y - 9.49}]
    set xa [expr {$xr - 9.31}]
    set xb [expr {$xr + 9.31}]
    foreach px [list $xa $xb] {
        rect m2 [expr {$px - 0.18}] [expr {$ya - 0.5}] [expr {$px + 0.18}] [expr {$ya + 0.185}]
    }
    via 2 $xa $ya
    tie NSENSE $ya $xa
    # both ends sit on the bottom row of pads, so the far end drops 1.5 um on Metal3
    via 2 $xb $ya
    rect m3 [expr {$xb - 0.15}] [expr {$ya - 1.65}] [expr {$xb + 0.15}] [expr {$ya + 0.1}]
    tie NHOLD [expr {$ya - 1.5}] $xb
    via 2 [expr {$xr - 10.12}] [expr {$y + 3}]
    tie VSS [expr {$y + 3}] [expr {$xr - 10.12}]

    # sense mirror: A diode, B pull-up reference, C tail
    set row [unit_row nmos 8 2 1 15 $xc [next_row 10.1 2.5]]
    strap $row [unit_nets DCBCACBCBCACBCD [dict create D $dummy \
        A {NSENSE NSENSE VSS VSS} B {PBIAS NSENSE VSS VSS} C {TAIL NSENSE VSS VSS}]]

    # bias mirror in two rows: A input diode, B minimum leg, C fixed tail
    set map [dict create D $dummy A {IBIAS NBIAS VSS VSS} B {PBIAS NBIAS VSS VSS} \
        C {TAIL NBIAS VSS VSS}]
    set row [unit_row nmos 2 4 1 5 $xc [next_row 4.1 2.0]]
    strap $row [unit_nets DABAD $map]
    set row [unit_row nmos 2 4 1 6 $xc [next_row 4.1 2.0]]
    strap $row [unit_nets DCBBCD $map]

    # input pair, cross-coupled: A on VFB, B on VREF
    set map [dict create D $dummy A {MIR VFB TAIL VSS} B {EAO VREF TAIL VSS}]
    set row [unit_row nmos 5 2 2 4 $xc [next_row 7.1 2.0]]
    strap $row [unit_nets DABD $map]
    set row [unit_row nmos 5 2 2 4 $xc [next_row 7.1 2.0]]
    strap $row [unit_nets DBAD $map]

    # mirror load on the pair's axis
    set map [dict create D {VIN dummy VIN VIN} A {MIR MIR VIN VIN} B {EAO MIR VIN VIN}]
    set row [unit_row pmos 5 4 1 6 $xc [next_row 7.72 3.0] 1.0]
    strap $row [unit_nets DABBAD $map]

    # sense cascode and pull-up diode
    set row [unit_row pmos 4 2 1 2 6.5 [next_row 6.72 2.0] 1.0]
    strap $row {{NSENSE NBIAS SENSE VIN} {PBIAS PBIAS VIN VIN}}

    # sense device
    set sense [mos pmos 2 0.5 1 2.8 [next_row 4.72 2.0]]
    strap [list $sense] {{SENSE PG VIN VIN}}

    set ytop [expr {$edge + 2.0}]
    return [list [draw_trunks $ytop {VIN VSS VREF VFB EAO IBIAS PG NBIAS PBIAS VOUT TAIL}] $ytop]
}

# ---------------------------------------------------------------- transient boost
# The transistors stand in rows from the bottom: clamp and VOUT floor,
# pass-gate sink, tail boost, the two excess diodes, bias sinks, PMOS loads
# and replica pair. The resistors sit right of the short rows and the
# capacitors in a column right of them; both tie on Metal5 and above.
proc block_transient_boost {} {
    load ldo_transient_boost
    # The detectors' own nodes take the trunks nearest the devices: XU and
    # XO are small diodes' nodes, where every femtofarad of wire slows the
    # response to a fast VOUT fall or rise.
    trunks {XU XO DB DA RT PG TAIL VOUT VIN VSS NBIAS VFB VREF} -1 1.4 {VIN 1.5 VSS 1.5 VOUT 1.5}

    # clamp and VOUT floor
    set y [mos_half nmos 10]
    set units [mos_row nmos 10 {{0.5 60} {1 4}} 0 $y]
    set level [strap $units {{VOUT XO VSS VSS} {VIN NBIAS VOUT VSS}}]
    set xend [lindex [dict get [lindex $units 0] strips] end]
    heavy VOUT [expr {[dict get $level VOUT] + 0.35}] $xend
    heavy VSS [dict get $level VSS] $xend
    set base [expr {$y + [mos_half nmos 10]}]

    # pass-gate sink
    set y [expr {$base + 2.5 + [mos_half nmos 5]}]
    strap [mos_row nmos 5 {{0.5 1}} 0 $y] {{PG XU VSS VSS}}
    set top [expr {$y + [mos_half nmos 5]}]

    # tail boost
    set y [expr {$top + 2.5 + [mos_half nmos 6]}]
    strap [mos_row nmos 6 {{0.5 1} {0.5 4}} 0 $y] {{TAIL XU VSS VSS} {TAIL XO VSS VSS}}
    set top [expr {$y + [mos_half nmos 6]}]

    # excess diodes
    foreach n {XO XU} {
        set y [expr {$top + 2.5 + [mos_half nmos 1]}]
        strap [mos_row nmos 1 {{0.5 1}} 0 $y] [list [list $n $n VSS VSS]]
        set top [expr {$y + [mos_half nmos 1] + 0.75}]
    }

    # bias sinks
    set y [expr {$top + 2.5 + [mos_half nmos 4]}]
    # XU's unit first, nearest its trunk, so that its bar is the shortest
    set units [mos_row nmos 4 {{3.8 4} {4 2} {4 4}} 0 $y]
    strap $units {{XU NBIAS VSS VSS} {XO NBIAS VSS VSS} {RT NBIAS VSS VSS}}
    set right [lindex [dict get [lindex $units end] bbox] 2]
    set top [expr {$y + [mos_half nmos 4]}]

    # PMOS loads and copies, between the sinks and the replica pair so that
    # XO and XU on one side and DA and DB on the other stay short
    set y [expr {$top + 3.0 + [mos_half pmos 8]}]
    strap [mos_row pmos 8 {{1 1} {1 1} {1 1} {1 2}} 0 $y 0] {{DA DA VIN VIN} {XO DA VIN VIN} {DB DB VIN VIN} {XU DB VIN VIN}}
    set top [expr {$y + [mos_half pmos 8]}]

    # replica pair, A B B A A B B A between dummies
    set y [expr {$top + 3.0 + [mos_half nmos 10]}]
    set nets {}
    foreach unit {D A B B A A B B A D} {
        lappend nets [dict get {D {VSS dummy VSS VSS} A {DA VFB RT VSS} B {DB VREF RT VSS}} $unit]
    }
    strap [mos_row nmos 10 [lrepeat 10 {2 2}] 0 $y] $nets
    set top [expr {$y + [mos_half nmos 10]}]

    # return resistors
    # Legs are 36.53 um, not 37: the extracted length includes about 0.48 um
    # per bend, so 10 legs give 370.0 um and 20 legs 740.1 um.
    set y [expr {$base + 2.5 + 36.53 / 2.0 + 1.335}]
    set x [expr {$right + 2.5}]
    snake DA VIN VSS 10 36.53 [expr {$x + 5.68}] $y {0 0.9 0}
    snake DB VIN VSS 10 36.53 [expr {$x + 18.04}] $y {1.8 2.7 0.9}
    snake XO VSS VSS 20 36.53 [expr {$x + 35.3}] $y {3.6 4.5 1.8}
    set right [expr {$x + 45.88}]

    # capacitors
    set xc [expr {$right + 2.5 + 13.65}]
    set pg [mim 26 1 1 $xc 13.6]
    set db [mim 26.1 1 2 $xc [expr {[lindex $pg 3] + 3.0 + 13.65}]]
    rect m5 [lindex $pg 0] [lindex $pg 3] [lindex $pg 2] [lindex $db 1]
    tie5 VOUT [expr {[lindex $pg 3] + 1.5}] [lindex $pg 0]
    tie6 PG 13.6 $xc
    tie6 DB [expr {[lindex $db 1] + 13.65}] $xc

    set ytop [expr {ceil(max($top, [lindex $db 3])) + 1}]
    return [list [draw_trunks $ytop {VIN VSS VREF VFB NBIAS VOUT TAIL PG}] $ytop]
}

# ================================================================ core
# Blocks stand side by side on the same baseline. Their port trunks rise into
# a channel of horizontal Metal5 tracks above them, one track per net; the
# core's ports are labelled on their tracks.

proc assemble {blocks tracks gap} {
    global bodies
    load ldo_core
    set x 0
    set top 0
    set pins {}
    foreach {cell flip result bb} $blocks {
        lassign $result ports ytop
        set dx [expr {$x - [lindex $bb 0]}]
        box values [r2 $dx]um 0um [r2 $dx]um 0um
        getcell $cell child 0 0
        if {$flip} {
            # mirrored left to right in place, so that its trunks face the
            # block on its right
            sideways
            select clear
        }
        dict for {net pin} $ports {
            lassign $pin px pw
            if {$flip} { set px [expr {[lindex $bb 0] + [lindex $bb 2] - $px}] }
            lappend pins [list $net [expr {$px + $dx}] $pw $ytop]
        }
        set top [expr {max($top, $ytop)}]
        set x [expr {$dx + [lindex $bb 2] + $gap}]
    }
    set right [expr {$x - $gap}]
    set left -2.0

    # Tracks. The supply and output tracks run the core's width, so that
    # the pass array can meet them anywhere along it; every other track runs
    # only between its outermost trunks, which keeps its wire capacitance to
    # what the net needs.
    set span {}
    foreach pin $pins {
        lassign $pin net px pw ytop
        set a [expr {$px - $pw / 2.0 - 1.0}]
        set b [expr {$px + $pw / 2.0 + 1.0}]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a0 b0
            set a [expr {min($a, $a0)}]
            set b [expr {max($b, $b0)}]
        }
        dict set span $net [list $a $b]
    }
    set y [expr {$top + 3.0}]
    set tracky {}
    foreach {net width label} $tracks {
        set y [expr {$y + $width / 2.0}]
        if {$net in {VIN VSS VOUT}} {
            lassign [list $left $right] a b
        } else {
            lassign [dict get $span $net] a b
        }
        rect m5 $a [expr {$y - $width / 2.0}] $b [expr {$y + $width / 2.0}]
        puts "track $net [r2 $a] to [r2 $b]"
        dict set tracky $net [list $y $width]
        if {$label} {
            box values [r2 $a]um [r2 [expr {$y - $width / 2.0}]]um [r2 [expr {$a + 1.0}]]um [r2 [expr {$y + $width / 2.0}]]um
            label $net FreeSans 0.5 0 0 0 c metal5
            select area label
            port make
            select clear
        }
        set y [expr {$y + $width / 2.0 + 1.5}]
    }

    # trunks up to their tracks
    foreach pin $pins {
        lassign $pin net px pw ytop
        if {![dict exists $tracky $net]} { error "no track for $net" }
        lassign [dict get $tracky $net] ty tw
        rect m4 [expr {$px - $pw / 2.0}] [expr {$ytop - 1.0}] [expr {$px + $pw / 2.0}] [expr {$ty + $tw / 2.0 - 0.1}]
        via 4 $px $ty [expr {$pw - 0.1}] [expr {min($tw, 2.0) - 0.2}]
    }
    return [list $left 0 $right $y]
}

# ================================================================ build
# ports VIN VSS VREF VFB IBIAS PG VOUT

# The transient boost is mirrored so that its VREF, VFB, TAIL and NBIAS
# trunks stand next to the amplifier's: VFB is the divider's midpoint, where
# wire capacitance against the divider's resistance costs phase margin.
set blocks {}
foreach {cell flip proc} {
    ldo_transient_boost    1 block_transient_boost
    ldo_amp_bias           0 block_amp_bias
    ldo_supply_feedforward 0 block_supply_feedforward
    ldo_buffer             0 block_buffer
    ldo_compensation       0 block_compensation
} {
    set result [$proc]
    select top cell
    lappend blocks $cell $flip $result [box values]
}
set tracks {
    VIN   6.0 1
    VSS   6.0 1
    VOUT  4.0 1
    PG    3.0 1
    EAO   1.0 0
    NBIAS 1.0 0
    PBIAS 1.0 0
    TAIL  1.0 0
    VREF  1.0 1
    VFB   1.0 1
    IBIAS 1.0 1
}
set outline [assemble $blocks $tracks 3.0]
puts "core outline $outline"
select top cell
gds write build/gds/ldo_core.gds
quit -noprompt
