* ==============================================================================
* core_fit.sp              core with VFB driven and PG held, at each load
* ==============================================================================

.include @HEADER@
.include @NETLIST@


* supply, with the core's own pin current apart
VIN    vin   0     @SUPPLY@
VINC   vin   vinc  0

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on its own supply
VBIAS  vbias 0     @SUPPLY@
XMB1   pb    pb    vbias vbias sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vbias vbias sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* pass gate held at the load's VSG; VPGC reads the core's PG pin
VPG    vin   pgd   dc 0.8 ac 0
VPGC   pgd   pgc   0
XPASS  vin   pgd   vd    ldo_pass
VDRN   vd    vout  0

* output held at 1.2 V; VOC reads the core's VOUT pin
VOUTS  vout  0     dc 1.2 ac 0
VOC    vout  voutc 0

* servo on VFB
* VFB is moved until the core's PG pin carries no current, so the follower
* sinks exactly the pull-up at the held gate and EAO sits where the closed
* loop puts it. LSRV and CSRV open the servo for AC.
BSRV   srv   0     v = v(vref) + 0.3 * tanh(2e5 * i(VPGC))
LSRV   srv   vfbs  1e9
CSRV   vfbs  0     1
VFBAC  vfb   vfbs  dc 0 ac 0

XCORE  vinc  0     vref  vfb   ibias pgc   voutc  ldo_core

.nodeset v(vfbs)=1.1 v(vfb)=1.1

.control
set filetype = ascii
optran 1 1 1 0 10u 0

* the pass device's VSG at each load, from the pass device's own run
compose vsgs values @VSG@
let k = 0
while k < length(vsgs)
  set tag = $&k
  let vsg = vsgs[k]
  alter VPG dc = $&vsg

  * operating point
  op
  let offset = v(vfb) - v(vref)
  let shift  = v(pgc) - v(xcore.eao)
  let icore  = i(vinc)
  let ihold  = i(voc)
  let ipass  = i(vdrn)
  let ipin   = i(vpgc)
  let level  = v(xcore.eao) - v(vin)
  write core_op_{$tag}.raw offset shift level icore ihold ipass ipin

  * amplifier: VFB to EAO, and the follower's current into the held gate
  alter VFBAC ac = 1
  ac dec 10 10 100meg
  let eao = v(xcore.eao)
  let ipg = i(vpgc)
  write core_amp_{$tag}.raw eao ipg
  alter VFBAC ac = 0

  * gate: the core's own admittance at PG
  alter VPG ac = 1
  ac dec 10 10 100meg
  let ypg = i(vpgc)
  write core_gate_{$tag}.raw ypg
  alter VPG ac = 0

  * output: EAO against a VOUT disturbance, the Miller divider
  alter VOUTS ac = 1
  ac dec 10 10 100meg
  let eao = v(xcore.eao)
  let iout = i(voc)
  write core_out_{$tag}.raw eao iout
  alter VOUTS ac = 0

  * pull-up: VFB well above VREF turns the follower off
  alter VFBAC dc = 0.3
  op
  let ipull = i(vpgc)
  write core_pull_{$tag}.raw ipull
  alter VFBAC dc = 0

  let k = k + 1
end
.endc

.end
