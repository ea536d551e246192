* ==============================================================================
* ldo_compensation.spice   Miller capacitor with nulling resistor
* ==============================================================================

.subckt ldo_compensation EAO VOUT VSS

* nulling resistor
XR1   EAO   CZ    VSS   rppd  w=8u  l=7.5u  b=0                   ; 250 Ohm: its pole with the EAO node stays far above the inner loop's crossing

* Miller capacitor
XC1   CZ    VOUT  cap_cmim  w=80u  l=80u                          ; 9.6 pF, top plate on the Rz side

* wire load
XC2   CZ    VSS   cparasitic  c=30f                               ; Rz to MIM top plate
XC3   VOUT  VSS   cparasitic  c=100f                              ; MIM bottom plate over substrate

.ends ldo_compensation
