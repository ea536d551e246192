* ==============================================================================
* late.sp                  bias or reference arriving after the supply
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param iload = 1m  tbias = 0  tref = 0

* supply ramp
VIN    vin   0     pwl(0 0  10u {vdd})

* reference through the reference's own resistance, on at tref
VREFS  vrefs 0     pwl(0 0  {tref+1n} 0  {tref+1u} 1.1)
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN, on at tbias
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     pwl(0 0  {tbias+1n} 0  {tbias+1u} 2u)

* the later of the supply ramp's end and the two arrivals, as a node
VREADY ready 0     {max(10u, max(tbias, tref) + 1u)}

* load, no capacitor
RLOAD  vout  0     {1.2 / iload}
CLOAD  vout  0     1f

XDUT   vin   0     vref  ibias vout  kusadaptldo_held

* ------------------------------------------------------------------------------
* transient and figures
* ------------------------------------------------------------------------------

.control
tran 10n 70u 0 20n

meas tran peak_v max v(vout)
meas tran low_v  min v(vout) from=1u

* Settling counts from the later of the supply ramp's end and the two
* arrivals, to the last sample outside 1.2 V +-3 %. A VOUT that was
* already inside by then reads 0.
let t_ready   = v(ready)[0]
let outside   = abs(v(vout) - 1.2) gt 0.036
let t_exit    = vecmax(outside * time)
let settle_us = (t_exit gt t_ready) * (t_exit - t_ready) * 1e6

print peak_v
print low_v
print settle_us
.endc

.end
