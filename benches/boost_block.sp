* ==============================================================================
* boost_block.sp           transient boost: window and outputs against VFB
* ==============================================================================

.include ../spice/ldo_transient_boost.spice

* supply
VIN    vin   0     {vdd}

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* NBIAS diode, a copy of XM1 and XR1 in ldo_adaptive_bias
XMN    ibias nbias 0     0     sg13_hv_nmos  w=4u  l=4u  ng=1
XRN    ibias nbias 0     rppd  w=1u  l=20u  b=0

* VFB swept about VREF through the divider's own resistance
VFBS   vfbs  vref  0
RFB    vfbs  vfb   46k

XBST   vin   0     vref  vfb   nbias vout  tail  pg    ldo_transient_boost

* ------------------------------------------------------------------------------
* outputs held where the macro puts them at 50 uA, each behind its own ammeter
* ------------------------------------------------------------------------------

VOUT   vout  0     1.2
VTAIL  tail  0     0.3
VPGH   pgh   0     {vdd}
VPG    pgh   pg    0.54

* ------------------------------------------------------------------------------
* sweep and figures
* ------------------------------------------------------------------------------
* VFB - VREF from -100 mV to +100 mV. Currents are those that the block sinks
* from each node, at rest (VFB = VREF) and at 90 mV either side. The window is
* where the clamp reaches 10 uA (over) and the pass-gate sink reaches 1 uA
* (under), taken at VFB.

.control
dc vfbs -0.1 0.1 0.5m

let dv      = v(vfb) - v(vref)
let clamp   = -i(vout)
let gsink   = i(vpg)
let tboost  = -i(vtail)

meas dc clamp_rest  find clamp  when dv=0
meas dc gsink_rest  find gsink  when dv=0
meas dc tboost_rest find tboost when dv=0
meas dc clamp_full  find clamp  when dv=0.09
meas dc gsink_full  find gsink  when dv=-0.09
meas dc dv_over     find dv     when clamp=10e-6
meas dc dv_under    find dv     when gsink=1e-6

let boost_clamp_rest_ua = clamp_rest * 1e6
let boost_sink_rest_ua  = gsink_rest * 1e6
let boost_tail_rest_ua  = tboost_rest * 1e6
let boost_clamp_ma      = clamp_full * 1e3
let boost_sink_ua       = gsink_full * 1e6
let boost_over_mv       = dv_over * 1e3
let boost_under_mv      = -dv_under * 1e3

print boost_clamp_rest_ua
print boost_sink_rest_ua
print boost_tail_rest_ua
print boost_clamp_ma
print boost_sink_ua
print boost_over_mv
print boost_under_mv
.endc

.end
