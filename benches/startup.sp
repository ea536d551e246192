* ==============================================================================
* startup.sp               supply ramp into a resistive load
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param iload = 50u cload = 200p tramp = 10u

* supply ramp
VIN    vin   0     pwl(0 0 {tramp} {vdd})

* ramp time as a node, for the figures
VRAMP  tramp 0     {tramp}

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* load
* The 1 fF floor keeps the capacitor legal at cload=0.
RLOAD  vout  0     {1.2 / iload}
CLOAD  vout  0     {cload+1f}

XDUT   vin   0     vref  ibias vout  kusadaptldo_held

* ------------------------------------------------------------------------------
* transient and figures
* ------------------------------------------------------------------------------

.control
tran 10n 40u 0 20n

meas tran peak_v max v(vout)

* The last sample outside 1.2 V +-3 % marks the final entry. A VOUT that
* never enters, or leaves again, reads as the whole 40 us run.
let outside   = abs(v(vout) - 1.2) gt 0.036
let settle_us = vecmax(outside * time) * 1e6

* ring-down
* Time from the end of the ramp to the last sample outside 1 % of the final
* value, the mean of the last 2 us.
meas tran vout_end avg v(vout) from=38e-6 to=40e-6
let t_ramp  = v(tramp)[0]
let ringing = (time ge t_ramp) and (abs(v(vout) - vout_end) gt 0.01 * vout_end)
let ring_us = vecmax(ringing * (time - t_ramp)) * 1e6

print peak_v
print settle_us
print ring_us
.endc

.end
