* ==============================================================================
* ldo_buffer.spice         PMOS source follower driving the pass gate
* ==============================================================================

.subckt ldo_buffer VIN VSS EAO PG PBIAS

* follower
XM1   VSS   EAO   PG    PG   sg13_hv_pmos  w=200u l=0.45u ng=20  ; W/L near 450 keeps VSG near VT at 70 uA, own well at PG

* pull-up
XM2   PG    PBIAS VIN   VIN  sg13_hv_pmos  w=12u  l=2u   ng=3   ; three PBIAS diode units

.ends ldo_buffer
