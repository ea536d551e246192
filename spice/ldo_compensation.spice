* ==============================================================================
* ldo_compensation.spice   Miller capacitor with nulling resistor
* ==============================================================================

.subckt ldo_compensation EAO VOUT VSS

* nulling resistor
XR1   EAO   CZ    VSS   rppd  w=8u  l=7.5u  b=0                   ; 250 Ohm: its pole with the EAO node stays far above the inner loop's crossing

* Miller capacitor
XC1   CZ    VOUT  cap_cmim  w=26.5u  l=26.5u                      ; 9.6 pF in nine units, top plate on the Rz side
XC2   CZ    VOUT  cap_cmim  w=26.5u  l=26.5u
XC3   CZ    VOUT  cap_cmim  w=26.5u  l=26.5u
XC4   CZ    VOUT  cap_cmim  w=26.5u  l=26.5u
XC5   CZ    VOUT  cap_cmim  w=26.5u  l=26.5u
XC6   CZ    VOUT  cap_cmim  w=26.5u  l=26.5u
XC7   CZ    VOUT  cap_cmim  w=26.5u  l=26.5u
XC8   CZ    VOUT  cap_cmim  w=26.5u  l=26.5u
XC9   CZ    VOUT  cap_cmim  w=26.5u  l=26.5u

.ends ldo_compensation
