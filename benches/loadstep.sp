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

XDUT   vin   0     vref  ibias vout  kusadaptldo_held

* ------------------------------------------------------------------------------
* transient
* ------------------------------------------------------------------------------
* Only VOUT is saved and written to an ASCII raw file, from which
* tcl/loadstep_post.tcl takes the undershoot and the settling.

.control
set filetype=ascii

* An operating point that only the transient fallback reaches is not a
* settled start, so the fallback is switched off and such a run stops.
optran 1 1 1 0 10u 0

save v(vout)
tran 10n 38u 0 20n
write loadstep.raw v(vout)
.endc

.end
