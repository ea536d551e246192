* ==============================================================================
* ldo_adaptive_bias.spice  minimum bias and pass-current sense mirrors
* ==============================================================================

.subckt ldo_adaptive_bias VIN VSS IBIAS PG NBIAS NSENSE PBIAS VOUT

* input diode and filter
XM1   IBIAS NBIAS VSS   VSS  sg13_hv_nmos  w=4u   l=4u   ng=1   ; 2 uA reference, one unit
XR1   IBIAS NBIAS VSS   rppd  w=1u  l=20u  b=0                    ; keeps pin pickup off the tail gates

* minimum leg
XM2   PBIAS NBIAS VSS   VSS  sg13_hv_nmos  w=6u   l=4u   ng=1   ; 3 uA minimum, 9 uA pull-up: the gate follows a 50 uA to 10 mA step within tens of ns

* sense
XM3   SENSE PG    VIN   VIN  sg13_hv_pmos  w=2u   l=0.5u ng=1   ; pass width / 1000
XM7   NSENSE NBIAS SENSE VIN sg13_hv_pmos  w=4u   l=2u   ng=1   ; gate near 0.7 V: caps the sense current while VIN is below 2 V
XM4   NSENSE NSENSE VSS VSS  sg13_hv_nmos  w=16u  l=2u   ng=4   ; 10 uA at the edge of weak inversion keeps the tail copy saturated at 0.18 V

* sense into the pull-up reference
XM5   PBIAS NSENSE VSS  VSS  sg13_hv_nmos  w=32u  l=2u   ng=8   ; two sense currents

* pull-up reference diode
XM6   PBIAS PBIAS VIN   VIN  sg13_hv_pmos  w=4u   l=2u   ng=1   ; buffer pull-up is three of these

* held bleed on VOUT
* Twenty sense currents, 2 % of the load, held for about 1.6 us by XR2 and the
* gate of XM8. After a load release the pass current falls only to the held
* bleed at first, which spares the pass gate its last, slowest decade.
XR2   NSENSE NHOLD VSS  rhigh  w=0.5u  l=370u  b=0                ; 1 MOhm with the 1.6 pF gate of XM8
XM8   VOUT  NHOLD VSS   VSS  sg13_hv_nmos  w=320u l=2u   ng=80  ; 20 x XM4: 200 uA at 10 mA, 1 uA at 50 uA

.ends ldo_adaptive_bias
