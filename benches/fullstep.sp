* ==============================================================================
* fullstep.sp              50 uA to 10 mA load step and back
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param cload=200p tedge=1u

* supply
VIN    vin   0     {vdd}

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* load profile, as a voltage in amperes
VPROF  prof  0     pwl(0 50u  10u 50u  {10u+tedge} 10m  31u 10m  {31u+tedge} 50u  52u 50u)

* edge time as a node, for the figures
VEDGE  tedge 0     {tedge}

* load
* The sink loses compliance below about 0.1 V, so the operating-point search
* can't park VOUT below ground. The 1 fF floor keeps cload=0 legal.
BLOAD  vout  0     I=v(prof)*tanh(v(vout)/0.1)
CLOAD  vout  0     {cload+1f}

XDUT   vin   0     vref  ibias vout  kusadaptldo_held

* ------------------------------------------------------------------------------
* transient and figures
* ------------------------------------------------------------------------------

.control
optran 1 1 1 0 10u 0

tran 10n 52u 0 10n

meas tran vout_pre  find v(vout) at=10e-6
meas tran vout_max  max  v(vout) from=10e-6 to=52e-6
meas tran vout_min  min  v(vout) from=10e-6 to=52e-6
meas tran vout_end  avg  v(vout) from=50e-6 to=52e-6
meas tran vout_top  avg  v(vout) from=29e-6 to=31e-6

* ring-down
* Time from the end of each edge to the last sample outside 1 % of the
* plateau's final value. A VOUT still outside at the plateau's end reads as
* the whole plateau.
let tedge    = v(tedge)[0]
let t_rise   = 10e-6 + tedge
let t_fall   = 31e-6 + tedge
let out_rise = (time ge t_rise) and (time lt 31e-6) and (abs(v(vout) - vout_top) gt 0.01 * vout_top)
let out_fall = (time ge t_fall) and (abs(v(vout) - vout_end) gt 0.01 * vout_end)
let ring_rise = vecmax(out_rise * (time - t_rise)) * 1e6
let ring_fall = vecmax(out_fall * (time - t_fall)) * 1e6
let ring_us  = (ring_rise gt ring_fall) * ring_rise + (ring_rise le ring_fall) * ring_fall

print vout_pre
print vout_max
print vout_min
print vout_end
print ring_rise
print ring_fall
print ring_us
.endc

.end
