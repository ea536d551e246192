* ==============================================================================
* passdiv_block.sp         pass device into the divider, gm and ratio
* ==============================================================================

.include ../spice/ldo_pass.spice
.include ../spice/ldo_divider.spice
.include ../spice/ldo_trim_hold.spice

* supply
VIN    vin   0     {vdd}

* ------------------------------------------------------------------------------
* pass device and its load
* ------------------------------------------------------------------------------

XPASS  vin   pg    vd                               ldo_pass
VPASS  vd    vout  0
XCPG   pg    0     cparasitic  c=200f

XDIV   vdiv  vfb   0     sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15  ldo_divider
XHOLD  sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15  vout  0  ldo_trim_hold
VDIV   vout  vdiv  0
XCOUT  vout  0     cparasitic  c=500f

* The load loses compliance below 50 mV, so source stepping cannot pull VOUT
* negative and settle on a false operating point.
VCTL   ctl   0     50u
BLOAD  vout  0     i = v(ctl) * tanh(v(vout) / 0.05)

* VOUT is AC-shorted only for the transconductance run, through its own ammeter
CSC    vsc   0     1f
VSC    vout  vsc   0

* ------------------------------------------------------------------------------
* servo on PG
* ------------------------------------------------------------------------------
* PG is moved until VOUT sits at 1.2 V. The 1e9 s filter opens the servo for
* AC, so PG is driven by VAC alone.

BSRV   srv   0     v = {vdd} - 0.8 + tanh(1k * (v(vout) - 1.2))
RSRV   srv   pgf   1g
CSRV   pgf   0     1
VAC    pg    pgf   dc 0 ac 1

.nodeset v(vout)=1.2 v(pgf)={vdd - 0.8} v(pg)={vdd - 0.8}

* ------------------------------------------------------------------------------
* analyses and figures
* ------------------------------------------------------------------------------

.control
* ngspice falls back to a transient operating point when Newton, gmin and
* source stepping all fail, and that end state need not be a DC solution.
* The fallback is switched off so such a point stops the run instead.
optran 1 1 1 0 10u 0

* Vectors live in the plot of their own analysis, so every figure is printed
* as soon as it is measured.
alter csc = 1
set sfx = "_50u"
let state = 0
while state < 3

  if state = 1
    alter vctl dc = 1m
    set sfx = "_1m"
  end
  if state = 2
    alter vctl dc = 10m
    set sfx = "_10m"
  end

  * operating point
  op
  let pass = i(vpass) * 1e3
  let vsg  = v(vin) - v(pg)
  echo pass{$sfx}_ma = $&pass
  echo pass_vsg{$sfx}_v = $&vsg

  * divider
  if state = 0
    let div_ratio = v(vfb) / v(vout)
    let div_ua    = i(vdiv) * 1e6
    let div_vout  = v(vout)
    print div_ratio div_ua div_vout
  end

  * short-circuit transconductance
  ac dec 10 10 100k
  let short = mag(i(vsc))
  meas ac gsc find short at=100
  let gm = gsc * 1e3
  echo gm_pass{$sfx}_ms = $&gm

  let state = state + 1
end
.endc

.end
