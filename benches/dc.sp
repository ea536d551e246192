* ==============================================================================
* dc.sp                    VOUT against load current, 50 uA to 10 mA
* ==============================================================================

.include ../spice/kusadaptldo.spice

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
ILOAD  vout  0     1m
CLOAD  vout  0     200p

XDUT   vin   0     vref  ibias vout  kusadaptldo_held

* The operating point at the first load starts from VOUT at its target.
.nodeset v(vout)=1.2

* ------------------------------------------------------------------------------
* sweep and figures
* ------------------------------------------------------------------------------

.control
* ngspice falls back to a transient operating point when Newton, gmin and
* source stepping all fail, and that end state need not be a DC solution.
* The fallback is switched off so such a point stops the sweep instead.
optran 1 1 1 0 10u 0

* The sweep runs from full load down. At 50 uA, ss_cold and 3.6 V Newton
* found no operating point from scratch for one mismatch sample once the
* switch-driver cells were on VOUT; from 10 mA the sweep reaches the point by
* continuation, at the VOUT that the same sample reads with the cells
* replaced by ties (design notes, section 33).
dc iload 10m 50u -50u

* A sweep that stops early leaves a short or foreign plot behind and the
* script carries on, so figures are printed only for the full 200 points.
let points = length(v(vout))
if points = 200
  let vout_min    = vecmin(v(vout))
  let vout_max    = vecmax(v(vout))
  let vout_2m     = v(vout)[160]
  let load_reg_mv = abs(v(vout)[199] - v(vout)[0]) * 1000
  print vout_min
  print vout_max
  print load_reg_mv
  print vout_2m
else
  echo dc sweep incomplete after $&points points
end
.endc

.end
