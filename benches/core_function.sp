* ==============================================================================
* core_function.sp         extracted core on the schematic pass device and divider
* ==============================================================================

.include ../spice/ldo_pass.spice
.include ../spice/ldo_divider.spice
.include ../spice/ldo_trim_hold.spice

* supply ramp
VIN    vin   0     pwl(0 0 10u {vdd})

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* core and its load
XCORE  vin   0     vref  vfb   ibias pg    vout  ldo_core
XPASS  vin   pg    vout              ldo_pass
XDIV   vout  vfb   0     sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15  ldo_divider
XHOLD  sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15  vout  0  ldo_trim_hold
XC1    vout  0     cparasitic  c=500f                              ; output bus to the readout domain
XC2    pg    0     cparasitic  c=200f                              ; gate bus along the pass array

RLOAD  vout  0     1.2k
CLOAD  vout  0     200p

.tran 20n 60u
.meas tran vout_avg avg v(vout) from=50u to=60u
.meas tran vout_dev max par('abs(v(vout)-1.2)') from=50u to=60u
.meas tran error_pct param='vout_dev/1.2*100'
.end
