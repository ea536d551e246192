* ==============================================================================
* feed_block.sp            supply feedforward through supply steps
* ==============================================================================

.include ../spice/ldo_supply_feedforward.spice

* supply: 2.5 V, up to 3.6 V, down again; 1.1 us edges, as in linestep
VIN    vin   0     pwl(0 2.5  10u 2.5  11.1u 3.6  26.1u 3.6  27.2u 2.5  42u 2.5)

* bias from a PMOS mirror on a steady bench supply
VBS    vbs   0     {vdd}
XMB1   pb    pb    vbs   vbs   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vbs   vbs   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* NBIAS diode, a copy of XM1 and XR1 in ldo_adaptive_bias
XMN    ibias nbias 0     0     sg13_hv_nmos  w=4u  l=4u  ng=1
XRN    ibias nbias 0     rppd  w=1u  l=20u  b=0

XFEED  vin   0     nbias eao   pg    ldo_supply_feedforward

* ------------------------------------------------------------------------------
* EAO and PG held on VIN, each through its own ammeter
* ------------------------------------------------------------------------------
* Both nodes sit where the macro puts them at 50 uA and move with VIN, as the
* loop moves them, so every figure is the block's own current.

EEAO   eaoh  0     vin   0     1
VEAO   eaoh  eao   1.05
EPG    pgh   0     vin   0     1
VPG    pgh   pg    0.54

* ------------------------------------------------------------------------------
* transient and figures
* ------------------------------------------------------------------------------
* Currents are taken as flowing out of the block, so a positive figure at EAO
* is a source and a negative one a sink.

.control
optran 1 1 1 0 10u 0

save i(veao) i(vpg) @n.xfeed.xm8.nsg13_hv_pmos[ids] @n.xfeed.xm10.nsg13_hv_nmos[ids]
tran 5n 42u 0 5n

let eao_out = -i(veao)
let pg_out  = -i(vpg)
let source  = @n.xfeed.xm8.nsg13_hv_pmos[ids]
let sink    = @n.xfeed.xm10.nsg13_hv_nmos[ids]

* standing currents at both supplies
meas tran source_low   avg source  from=8u    to=10u
meas tran sink_low     avg sink    from=8u    to=10u
meas tran net_low      avg eao_out from=8u    to=10u
meas tran net_high     avg eao_out from=24u   to=26u
meas tran pg_low       avg pg_out  from=8u    to=10u

* edges, over the last half of each
meas tran rise         avg eao_out from=10.6u to=11.1u
meas tran fall         avg eao_out from=26.7u to=27.2u
meas tran pg_rise      avg pg_out  from=10.6u to=11.1u

* delay to half the edge current, a measure of the sensor's lag
let half_rise = rise / 2
let half_fall = fall / 2
meas tran t_rise when eao_out=$&half_rise rise=1 from=10u
meas tran t_fall when eao_out=$&half_fall fall=1 from=26.1u

let feed_source_ua    = source_low * 1e6
let feed_sink_ua      = sink_low * 1e6
let feed_net_low_na   = net_low * 1e9
let feed_net_high_na  = net_high * 1e9
let feed_pg_ua        = pg_low * 1e6
let feed_rise_ua      = rise * 1e6
let feed_fall_ua      = -fall * 1e6
let feed_pg_rise_ua   = pg_rise * 1e6
let feed_rise_lag_ns  = (t_rise - 10e-6) * 1e9
let feed_fall_lag_ns  = (t_fall - 26.1e-6) * 1e9

print feed_source_ua
print feed_sink_ua
print feed_net_low_na
print feed_net_high_na
print feed_pg_ua
print feed_rise_ua
print feed_fall_ua
print feed_pg_rise_ua
print feed_rise_lag_ns
print feed_fall_lag_ns
.endc

.end
