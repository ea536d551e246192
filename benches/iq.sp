* ==============================================================================
* iq.sp                    quiescent current at 50 uA load
* ==============================================================================

.include ../spice/kusadaptldo.spice

* supply
VIN    vin   0     {vdd}

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on its own supply
VBIAS  vbias 0     {vdd}
XMB1   pb    pb    vbias vbias sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibm   pb    vbias vbias sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u
VIB    ibm   ibias 0

* load
ILOAD  vout  0     50u
CLOAD  vout  0     200p

XDUT   vin   0     vref  ibias vout  kusadaptldo_held

* ------------------------------------------------------------------------------
* transient and figures
* ------------------------------------------------------------------------------

.control
* no transient fallback for the operating point
optran 1 1 1 0 10u 0

tran 10n 20u

meas tran i_supply avg i(vin) from=10e-6 to=20e-6
meas tran i_pin    avg i(vib) from=10e-6 to=20e-6
let iq_ua = (i_pin - i_supply - @iload[dc]) * 1e6

print iq_ua
.endc

.end
