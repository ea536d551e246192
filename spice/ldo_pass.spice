* ==============================================================================
* ldo_pass.spice           common-source PMOS pass device
* ==============================================================================

.subckt ldo_pass VIN PG VOUT

* pass device
* 1000 fingers of 2 um, the sense device's own width, so that a sense finger
* drawn inside the array matches its neighbours at 1:1000. Written as the
* five rows of 200 fingers that are drawn: one instance of 1000 fingers gives
* the kit's model a drain transcapacitance twenty times too large.
XM1   VOUT  PG    VIN   VIN  sg13_hv_pmos  w=400u  l=0.5u ng=200 ; 10 mA at VSG 1.1 V at ss and -40 C, gate capacitance kept low
XM2   VOUT  PG    VIN   VIN  sg13_hv_pmos  w=400u  l=0.5u ng=200
XM3   VOUT  PG    VIN   VIN  sg13_hv_pmos  w=400u  l=0.5u ng=200
XM4   VOUT  PG    VIN   VIN  sg13_hv_pmos  w=400u  l=0.5u ng=200
XM5   VOUT  PG    VIN   VIN  sg13_hv_pmos  w=400u  l=0.5u ng=200

.ends ldo_pass
