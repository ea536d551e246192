* ==============================================================================
* smallstep.sp             small 10 mA load step with no load capacitor
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param iload=10m cload=0

* supply
VIN    vin   0     {vdd}

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* load
* A 5 % step with 20 ns edges excites the loop without slewing it, so the
* ringing shows the small-signal margin of both loops at 0 pF.
BLOAD  vout  0     I={iload}*tanh(v(vout)/0.1)
ISTEP  vout  0     pwl(0 0  2u 0  2.02u {iload/20}  6u {iload/20}  6.02u 0)
CLOAD  vout  0     {cload+1f}

XDUT   vin   0     vref  ibias vout  kusadaptldo_held

* ------------------------------------------------------------------------------
* transient and figures
* ------------------------------------------------------------------------------

.control
tran 1n 10u 0 2n

meas tran vout_pre   avg  v(vout) from=1u    to=2u
meas tran vout_post  avg  v(vout) from=5u    to=6u
meas tran vout_low   min  v(vout) from=2u    to=6u
meas tran vout_high  max  v(vout) from=6u    to=10u
let dip_mv       = (vout_pre - vout_low) * 1000
let step_mv      = (vout_pre - vout_post) * 1000
let overshoot_mv = (vout_high - vout_pre) * 1000

* settling to 0.5 mV, from the start of the rising edge
let window   = (time ge 2e-6) and (time le 6e-6)
let outside  = window and (abs(v(vout) - vout_post) gt 0.5e-3)
let settle_ns = (vecmax(outside * time) - 2e-6) * 1e9

print dip_mv
print step_mv
print overshoot_mv
print settle_ns
.endc

.end
