* ==============================================================================
* function.sp              power-up and regulation at 1 mA, 200 pF
* ==============================================================================

.include ../spice/kusadaptldo.spice

* supply ramp
VIN    vin   0     pwl(0 0 10u {vdd})

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* load
RLOAD  vout  0     1.2k
CLOAD  vout  0     200p

XDUT   vin   0     vref  ibias vout  kusadaptldo

.tran 20n 60u
.meas tran vout_avg avg v(vout) from=50u to=60u
.meas tran vout_dev max par('abs(v(vout)-1.2)') from=50u to=60u
.meas tran error_pct param='vout_dev/1.2*100'
.end
