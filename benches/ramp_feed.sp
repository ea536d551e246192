* ==============================================================================
* ramp_feed.sp             supply feedforward into EAO on a ramp
* ==============================================================================

.include ../spice/ldo_error_amp.spice
.include ../spice/ldo_adaptive_bias.spice
.include ../spice/ldo_supply_feedforward.spice

* supply ramp at the start-up rate, 0.33 V/us
* The ramp ends at 3.3 V at every corner, as the start-up rows do, so the
* corner's own supply only feeds the bias mirror.
VIN    vin   0     dc 3.3 pwl(0 2.2  2u 2.2  5.333u 3.3)

* reference through the reference's own resistance, and VFB at balance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k
VFB    vfb   0     1.1

* bias from a PMOS mirror on a steady bench supply
VBS    vbs   0     {vdd}
XMB1   pb    pb    vbs   vbs   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vbs   vbs   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* The pass gate is held at VIN, so the sense path and the feedforward's
* pass-gate copy are off and only the fixed tail runs.
XBIAS  vin   0     ibias vin   nbias nsense pbias 0  ldo_adaptive_bias
XAMP   vin   0     vref  vfb   eao   nbias nsense tail  ldo_error_amp
XFEED  vin   0     nbias eao   vin                 ldo_supply_feedforward

* EAO held where the macro puts it at light load, through an ammeter
VEAO   eao   0     1.6

* ------------------------------------------------------------------------------
* operating point, transient and figures
* ------------------------------------------------------------------------------
* The operating point takes the DC value of VIN, 3.3 V, and gives the current
* into EAO with the sensor at its quiescent point. The ramp figure is taken
* against the level before the ramp, so the pair's offset current and the
* sensor's quiescent imbalance drop out, and the settled figure against the
* operating point at the same supply.

.control
op
let feed_dc = i(veao)

tran 10n 60u
meas tran feed_before avg i(veao) from=1u  to=2u
meas tran feed_ramp   avg i(veao) from=4u  to=5.2u
meas tran feed_after  avg i(veao) from=55u to=60u
let ramp_feed_ua    = (feed_ramp - feed_before) * 1e6
let settled_feed_na = abs(feed_after - op1.feed_dc) * 1e9
print ramp_feed_ua
print settled_feed_na
.endc

.end
