* ==============================================================================
* pass_fit.sp              pass device and divider at the corner
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @HOLD@

* supply and held output
VIN    vin   0     @SUPPLY@
VOUTS  vout  0     1.2
VDRN   vd    vout  0

* divider on the held output, at the reset code
VDIV   vout  vdiv  0
XDIV   vdiv  vfb   0     sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15  ldo_divider
XHOLD  sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15  vout  0  ldo_trim_hold

* second divider at the highest code, for the step
VTOP   vout  vtop  0
XTOP   vtop  vfbtop  0   0 0 0 0 0 0 0 0 0 0 0 0 0 0 swtop  ldo_divider
XDTOP  swtop  vout  vout  0  sg13g2_buf_1

* gate drive, VSG from the supply
VSG    vin   pg    dc 0.8 ac 1
XPASS  vin   pg    vd    ldo_pass

.control
set filetype = ascii
optran 1 1 1 0 10u 0

* divider
op
let vfb  = v(vfb)
let idiv = i(vdiv)
let vfbtop  = v(vfbtop)
let idivtop = i(vtop)
write divider_op.raw vfb idiv vfbtop idivtop

* current against VSG
dc VSG 0.2 1.6 2m
let vsg  = v(vin) - v(pg)
let ipass = i(vdrn)
write pass_dc.raw vsg ipass

* small signal at each load
let loads = vector(6)
let loads[0] = 50e-6
let loads[1] = 200e-6
let loads[2] = 1e-3
let loads[3] = 2e-3
let loads[4] = 5e-3
let loads[5] = 10e-3
let k = 0
while k < 6
  let target = dc1.loads[k]
  meas dc vsg_at when ipass=target
  alter VSG dc = vsg_at
  set tag = $&k
  ac dec 1 100 1meg
  let idrain = i(vdrn)
  let igate  = i(vsg)
  write pass_ac_{$tag}.raw idrain igate
  setplot dc1

  * Gate to VOUT at 1 mA, from the gate current with the drain driven. The
  * drain current under gate drive also holds the channel's transcapacitance.
  if k = 2
    alter @VSG[acmag] = 0
    alter @VDRN[acmag] = 1
    ac dec 1 100 1meg
    let igate = i(vsg)
    write pass_acd.raw igate
    setplot dc1
    alter @VSG[acmag] = 1
    alter @VDRN[acmag] = 0
  end
  let k = k + 1
end
.endc

.end
