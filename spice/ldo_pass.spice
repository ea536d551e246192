* ==============================================================================
* ldo_pass.spice           common-source PMOS pass device
* ==============================================================================

.subckt ldo_pass VIN PG VOUT

* pass device
* 2 um fingers, the sense device's own width, so that the sense finger
* drawn inside the array matches its neighbours at 1:1000.
XM1   VOUT  PG    VIN   VIN  sg13_hv_pmos  w=2000u l=0.5u ng=1000 ; 10 mA at VSG 1.1 V at ss and -40 C, gate capacitance kept low

.ends ldo_pass
