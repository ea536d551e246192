* ==============================================================================
* ldo_error_amp.spice      NMOS-input error amplifier
* ==============================================================================

.subckt ldo_error_amp VIN VSS VREF VFB EAO NBIAS NSENSE TAIL

* TAIL is a port so that the transient boost can add to the tail current.

* input pair
XM1   MIR   VFB   TAIL  VSS  sg13_hv_nmos  w=20u  l=2u   ng=4   ; 40 um2 for 1 mV sigma, weak inversion for gm
XM2   EAO   VREF  TAIL  VSS  sg13_hv_nmos  w=20u  l=2u   ng=4

* mirror load
XM3   MIR   MIR   VIN   VIN  sg13_hv_pmos  w=10u  l=4u   ng=2   ; 40 um2, long L for output resistance
XM4   EAO   MIR   VIN   VIN  sg13_hv_pmos  w=10u  l=4u   ng=2

* fixed tail
XM5   TAIL  NBIAS VSS   VSS  sg13_hv_nmos  w=4u   l=4u   ng=1   ; one IBIAS unit: 400 kHz UGF at 50 uA load

* load-tracking tail
XM6   TAIL  NSENSE VSS  VSS  sg13_hv_nmos  w=56u  l=2u   ng=14  ; 3.5 sense currents: 1.6 MHz UGF at 5 mA

.ends ldo_error_amp
