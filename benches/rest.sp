* ==============================================================================
* rest.sp                  transient boost and ground current at rest, closed loop
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param iload=50u

* supply
VIN    vin   0     {vdd}

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* load behind its own ammeter
VLOAD  vout  voutl 0
BLOAD  voutl 0     I={iload}*tanh(v(voutl)/0.1)
CLOAD  vout  0     200p

XDUT   vin   0     vref  ibias vout  kusadaptldo_held

* ------------------------------------------------------------------------------
* replicas of the boost's output devices
* ------------------------------------------------------------------------------
* The extracted core has no device names, so each output device of the boost
* is read through a replica of its size on its gate net. A gate draws no DC
* current, so the replicas leave the operating point alone. Their drains sit
* near the nodes that the real devices drive, in saturation either way. Under
* mismatch each replica takes its own draw, so it reads the current of a
* device of that size at the gate net's voltage, not the real device's own;
* a detector left on at rest raises its gate net, and the replica with it.

VRCL   rcl   0     1.2
VRTL   rtl   0     0.5
VRPG   rpg   0     1.5
XRCL   rcl   xdut.xcore.xbst_xo 0 0 sg13_hv_nmos  w=600u l=0.5u ng=60   ; clamp, XM10
XRT1   rtl   xdut.xcore.xbst_xo 0 0 sg13_hv_nmos  w=24u  l=0.5u ng=4    ; tail boost over, XM9
XRT2   rtl   xdut.xcore.xbst_xu 0 0 sg13_hv_nmos  w=6u   l=0.5u ng=1    ; tail boost under, XM14
XRPG   rpg   xdut.xcore.xbst_xu 0 0 sg13_hv_nmos  w=5u   l=0.5u ng=1    ; pass-gate sink, XM15

* ------------------------------------------------------------------------------
* distance from threshold
* ------------------------------------------------------------------------------
* A current swept into each detector's excess node, with the loop closed,
* turns the detector on once it has made up what the copy lacks of the
* threshold. The current at which the pass-gate sink reaches 1 uA (under) or
* the clamp 10 uA (over) is the detector's distance from its threshold at
* rest, with every device's own mismatch draw.

IDU    0     xdut.xcore.xbst_xu  dc 0
IDO    0     xdut.xcore.xbst_xo  dc 0

* ------------------------------------------------------------------------------
* operating point and figures
* ------------------------------------------------------------------------------
* The loop holds VFB a few millivolts off VREF, and mismatch moves both the
* detectors and that offset, so the detectors are read in the closed loop.
* The ground current leaves out the 2 uA that the bench's own mirror diode
* draws from VIN.

.control
op

* The replicas and current sources reach the boost through the extracted
* core's net names. A name that the netlist lacks makes a new node, which
* rshunt holds at exactly 0 V (or far above VIN under the swept currents),
* and every figure would then read as nothing at rest. The figures are printed only when both excess nodes are there.
let rest_xo_mv = v(xdut.xcore.xbst_xo) * 1e3
let rest_xu_mv = v(xdut.xcore.xbst_xu) * 1e3
print rest_xo_mv
print rest_xu_mv
let vin_mv = v(vin) * 1e3
let lost   = (abs(rest_xo_mv) lt 0.001) or (abs(rest_xu_mv) lt 0.001) or (rest_xo_mv gt vin_mv) or (rest_xu_mv gt vin_mv)
if lost
  echo "rest: the boost's excess nodes are not in this netlist, no figure printed"
  quit
end

let rest_sink_na  = -i(vrpg) * 1e9
let rest_tail_na  = -i(vrtl) * 1e9
let rest_clamp_ua = -i(vrcl) * 1e6
let rest_offset_mv = (v(xdut.vfb) - v(vref)) * 1e3
let ground_ua     = (-i(vin) - i(vload) - 2e-6) * 1e6

print rest_sink_na
print rest_tail_na
print rest_clamp_ua
print rest_offset_mv
print ground_ua

dc idu 0 20u 50n
let sink = -i(vrpg)
meas dc under_at when sink=1e-6
let under_margin_ua = under_at * 1e6
print under_margin_ua

dc ido 0 20u 50n
let clamp = -i(vrcl)
meas dc over_at when clamp=10e-6
let over_margin_ua = over_at * 1e6
print over_margin_ua
.endc

.end
