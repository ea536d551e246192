* ==============================================================================
* loadstep.sp              1 mA to 5 mA load step, 2 us edges
* ==============================================================================

.include ../spice/kusadaptldo.spice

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
* The operating point is found at 50 uA, which converges where 1 mA does not
* (ss, -40 C), and the load is then brought to 1 mA well ahead of the step.
ILOAD  vout  0     pwl(0 50u  2u 50u  4u 1m  14u 1m  16u 5m  30u 5m  32u 1m)
CLOAD  vout  0     200p

XDUT   vin   0     vref  ibias vout  kusadaptldo

* ------------------------------------------------------------------------------
* transient and figures
* ------------------------------------------------------------------------------

.control
* An operating point that only the transient fallback reaches is not a
* settled start, so the fallback is switched off and such a run stops.
optran 1 1 1 0 10u 0

tran 10n 38u 0 20n

* step timing
let t_step   = 14e-6
let t_fall   = 30e-6

* undershoot
meas tran vout_pre   find v(vout) at=14e-6
meas tran vout_low   min  v(vout) from=14e-6 to=38e-6
let undershoot_mv = (vout_pre - vout_low) * 1000

* The band is checked sample by sample on either side, and the last sample
* outside it marks the exit. A VOUT still outside at the end of the plateau
* reads as the whole 16 us, and one that never leaves the band reads 0.
meas tran vout_final avg  v(vout) from=26e-6 to=30e-6
let plateau  = (time ge t_step) and (time le t_fall)
let outside  = plateau and (abs(v(vout) - vout_final) gt 0.01 * vout_final)
let t_exit   = vecmax(outside * time)
let settle_us = (t_exit gt t_step) * (t_exit - t_step) * 1e6

print undershoot_mv
print settle_us
.endc

.end
