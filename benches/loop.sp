* ==============================================================================
* loop.sp                  loop gain at VFB and PG, double injection
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param iload=1m cload=200p hold_over=0 hold_under=0

* ------------------------------------------------------------------------------
* held top level with both breaks opened
* ------------------------------------------------------------------------------
* The top has no pin on VFB or PG, so this copy brings each side of both nets
* out to the bench. Blocks and wire loads must stay those of kusadaptldo_held in
* kusadaptldo.spice.

.subckt kusadaptldo_loop VIN VSS VREF IBIAS VOUT VFBDIV VFBAMP PGBUF PGGATE

XCORE  VIN    VSS     VREF  VFBAMP  IBIAS  PGBUF  VOUT  ldo_core
XPASS  VIN    PGGATE  VOUT                              ldo_pass
XDIV   VOUT   VFBDIV  VSS  SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15  ldo_divider
XHOLD  SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15  VOUT  VSS  ldo_trim_hold

* wire load
XC1    VOUT   VSS     cparasitic  c=500f
XC2    PGGATE VSS     cparasitic  c=200f

.ends kusadaptldo_loop

* ------------------------------------------------------------------------------
* bench
* ------------------------------------------------------------------------------

* supply
VIN    vin    0       {vdd}

* reference through the reference's own resistance
VREFS  vrefs  0       1.1
RREF   vrefs  vref    20k

* bias from a PMOS mirror on VIN
XMB1   pb     pb      vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias  pb      vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb     0       2u

* load
* The 1 fF floor keeps the capacitor legal when the row sets cload=0.
* The sink loses compliance below about 0.1 V, so the operating-point search
* can't park VOUT below ground with the pass device off.
BLOAD  vout   0       I={iload}*tanh(v(vout)/0.1)
CLOAD  vout   0       {cload+1f}

* detector held on
* A current into the excess node of the transient boost's over or under
* detector holds it past its threshold, so that its gain into PG, EAO, the
* tail and VOUT is in the loop as it is while it acts. The nets are those of
* the extracted core.
IHOLDO 0      xdut.xcore.xbst_xo  {hold_over}
IHOLDU 0      xdut.xcore.xbst_xu  {hold_under}
VHOLD  held   0       {hold_over+hold_under}

* injection, main loop
VINJFB vfbamp vfbdiv  dc 0  ac 0
IINJFB 0      vfbamp  dc 0  ac 0

* injection, Miller loop
VINJPG pggate pgbuf   dc 0  ac 0
IINJPG 0      pggate  dc 0  ac 0

XDUT   vin    0       vref  ibias vout  vfbdiv vfbamp pgbuf pggate  kusadaptldo_loop

* ------------------------------------------------------------------------------
* four AC runs
* ------------------------------------------------------------------------------
* Each run goes to its own ASCII raw file; tcl/loop_post.tcl combines them.

.control
set filetype=ascii

op

* The hold sources reach the boost through the extracted core's net names. A
* name that the netlist lacks makes a new node, held by rshunt at exactly
* 0 V, or at megavolts with a hold current into it, and the detector would
* not be held. A held case then writes no raw file.
let xo_op = v(xdut.xcore.xbst_xo)
let xu_op = v(xdut.xcore.xbst_xu)
let lost  = (xo_op lt 1e-6) or (xu_op lt 1e-6) or (xo_op gt v(vin)) or (xu_op gt v(vin))
if (v(held) gt 0) and lost
  echo "loop: the boost's excess nodes are not in this netlist"
  quit
end

let vout_op = v(vout)
let pg_op   = v(pggate)
echo "operating point: VOUT $&vout_op V, PG $&pg_op V"

alter @vinjfb[acmag]=1
ac dec 40 10m 10g
write loop_vfb_v.raw v(vfbamp) i(vinjfb)

alter @vinjfb[acmag]=0
alter @iinjfb[acmag]=1
ac dec 40 10m 10g
write loop_vfb_i.raw v(vfbamp) i(vinjfb)

alter @iinjfb[acmag]=0
alter @vinjpg[acmag]=1
ac dec 40 10m 10g
write loop_pg_v.raw v(pggate) i(vinjpg)

alter @vinjpg[acmag]=0
alter @iinjpg[acmag]=1
ac dec 40 10m 10g
write loop_pg_i.raw v(pggate) i(vinjpg)
.endc

.end
