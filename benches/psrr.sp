* ==============================================================================
* psrr.sp                  supply rejection at 5 mA, 200 pF
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param iload=5m cload=200p

* supply with a 1 V AC ripple
VIN    vin    0       {vdd}  ac 1

* reference through the reference's own resistance
VREFS  vrefs  0       1.1
RREF   vrefs  vref    20k

* bias from a PMOS mirror on VIN
XMB1   pb     pb      vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias  pb      vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb     0       2u

* load
* The 1 fF floor keeps the capacitor legal at cload=0.
* The sink loses compliance below about 0.1 V, so the operating-point search
* can't park VOUT below ground with the pass device off.
BLOAD  vout   0       I={iload}*tanh(v(vout)/0.1)
CLOAD  vout   0       {cload+1f}

XDUT   vin    0       vref  ibias vout  kusadaptldo_held

* ------------------------------------------------------------------------------
* gain from VIN to VOUT
* ------------------------------------------------------------------------------

.control
op
let vout_op = v(vout)
echo "operating point: VOUT $&vout_op V"

ac dec 20 10 100meg
meas ac vout_10k   find vm(vout) at=10k
meas ac vout_1meg  find vm(vout) at=1meg
let psrr_10k  = -20 * log10(vout_10k)
let psrr_1meg = -20 * log10(vout_1meg)
echo "psrr_10k_db = $&psrr_10k"
echo "psrr_1meg_db = $&psrr_1meg"
.endc

.end
