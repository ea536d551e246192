* ==============================================================================
* linestep.sp              supply steps up, down and up at one load
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param iload=1m cload=200p

* supply: 2.5 V, up to 3.6 V, down, up again; 1.1 us edges, 15 us apart
VIN    vin   0     pwl(0 2.5  10u 2.5  11.1u 3.6  26.1u 3.6  27.2u 2.5  42.2u 2.5  43.3u 3.6  60u 3.6)

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* load
* The sink loses compliance below about 0.1 V, so the operating-point search
* can't park VOUT below ground. The 1 fF floor keeps cload=0 legal.
BLOAD  vout  0     I={iload}*tanh(v(vout)/0.1)
CLOAD  vout  0     {cload+1f}

XDUT   vin   0     vref  ibias vout  kusadaptldo_held

* ------------------------------------------------------------------------------
* transient and figures
* ------------------------------------------------------------------------------

.control
* At 10 mA and 2.5 V, near dropout at ss_cold with bcs passives, gmin and
* source stepping find no operating point; ngspice's transient fallback then
* holds the sources for 10 us. An unsettled start would show at 10 us, which
* vout_max and vout_min, the rows' figures, include.
optran 1 1 1 100n 10u 0

tran 10n 60u 0 10n

meas tran vout_pre  find v(vout) at=10e-6
meas tran vout_max  max  v(vout) from=10e-6 to=60e-6
meas tran vout_min  min  v(vout) from=10e-6 to=60e-6
meas tran vout_end  avg  v(vout) from=58e-6 to=60e-6

print vout_pre
print vout_max
print vout_min
print vout_end
.endc

.end
