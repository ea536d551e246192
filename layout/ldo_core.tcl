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

# draw the trunks from their lowest bar to ytop, with a port label at the top
proc draw_trunks {ytop {ports {}}} {
    global trunkx trunkw span
    set pins {}
    foreach net [array names trunkx] {
        if {![info exists span($net)]} { error "net $net has no connection" }
        set ys [lsort -real $span($net)]
        set y1 [expr {[lindex $ys 0] - 0.4}]
        set x $trunkx($net)
        set hw [expr {$trunkw($net) / 2.0}]
        rect m4 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $ytop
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
            rect m2 [expr {$sx - 0.1}] [expr {$y + $hs}] [expr {$sx + 0.1}] [expr {[dict get $u yg] - 0.1}]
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
}

# one short device: drain bar at the centre, body bar below it on the body
# strip, source lifted on Metal4 over the guard ring to its own bar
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
