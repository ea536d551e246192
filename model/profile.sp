* ==============================================================================
* profile.sp               long load profile on the fitted model
* ==============================================================================

.include @HEADER@
@CARD@
.subckt kusadaptldo_model VIN VSS VREF IBIAS VOUT
N1     VIN   VSS   VREF  IBIAS VOUT  kusadaptldo_fit
.ends kusadaptldo_model

* supply
VIN    vin   0     {vdd}

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* load
ILOAD  vout  0     pwl(@LOAD@)
CLOAD  vout  0     @CLOAD@

XDUT   vin   0     vref  ibias vout  kusadaptldo_model

.control
set filetype = ascii
* The model's exponential follower defeats gmin and source stepping from a
* zero start, so the run keeps ngspice's transient fallback.
optran 1 1 1 100n 10u 0
tran 100n @STOP@ 0 @MAXSTEP@
write @RAW@ v(vout)
.endc

.end
