* ==============================================================================
* pass_fit.sp              pass device and divider at the corner
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* supply and held output
VIN    vin   0     @SUPPLY@
VOUTS  vout  0     1.2
VDRN   vd    vout  0

* divider on the held output
VDIV   vout  vdiv  0
XDIV   vdiv  vfb   0     ldo_divider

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
write divider_op.raw vfb idiv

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
  let k = k + 1
end
.endc

.end
