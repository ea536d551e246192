* ==============================================================================
* ldo_error_amp.spice      NMOS-input error amplifier with ramp feedforward
* ==============================================================================

.subckt ldo_error_amp VIN VSS VREF VFB EAO NBIAS NSENSE

* input pair
XM1   MIR   VFB   TAIL  VSS  sg13_hv_nmos  w=20u  l=2u   ng=4   ; 40 um2 for 1 mV sigma, weak inversion for gm
XM2   EAO   VREF  TAIL  VSS  sg13_hv_nmos  w=20u  l=2u   ng=4

* mirror load
XM3   MIR   MIR   VIN   VIN  sg13_hv_pmos  w=10u  l=4u   ng=2   ; 40 um2, long L for output resistance
XM4   EAO   MIR   VIN   VIN  sg13_hv_pmos  w=10u  l=4u   ng=2

* fixed tail
XM5   TAIL  NBIAS VSS   VSS  sg13_hv_nmos  w=4u   l=4u   ng=1   ; one IBIAS unit: 400 kHz UGF at 50 uA load

* load-tracking tail
XM6   TAIL  NSENSE VSS  VSS  sg13_hv_nmos  w=28u  l=2u   ng=7   ; 3.5 sense currents: 1.6 MHz UGF at 5 mA

* supply-ramp feedforward
XC1   RAMP  VIN   cap_cmim  w=26u  l=26u                          ; 1 pF, ten of it equal Cc
XM7   RAMP  RAMP  VSS   VSS  sg13_hv_nmos  w=2u   l=2u   ng=1   ; carries nothing at DC, so no offset
XM8   BST   RAMP  VSS   VSS  sg13_hv_nmos  w=4u   l=2u   ng=1   ; gain 2
XM9   BST   BST   VIN   VIN  sg13_hv_pmos  w=2u   l=2u   ng=1
XM10  EAO   BST   VIN   VIN  sg13_hv_pmos  w=10u  l=2u   ng=5   ; gain 5: EAO follows a rising VIN

.ends ldo_error_amp
