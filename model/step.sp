* ==============================================================================
* step.sp                  1 mA to 5 mA load step for the model's agreement
* ==============================================================================

.include @HEADER@
@DEVICE@

* supply at the row's 3.3 V
VIN    vin   0     3.3

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* load, brought to 1 mA well ahead of the step as in the loadstep bench
ILOAD  vout  0     pwl(0 50u  2u 50u  4u 1m  14u 1m  16u 5m  30u 5m)
CLOAD  vout  0     200p

XDUT   vin   0     vref  ibias vout  @CELL@

.control
set filetype = ascii
* The transistor run leaves ngspice's transient fallback out, as the loadstep
* bench does. The model's exponential follower defeats gmin and source
* stepping from a zero start, so its run keeps the fallback, which ramps the
* sources over 10 us and starts from the settled state.
@OPTRAN@
tran 10n 30u 0 20n
write @RAW@ v(vout)
.endc

.end
