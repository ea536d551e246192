* ==============================================================================
* trim_startup.sp          start-up with the trim register's own cells
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param iload = 50u cload = 200p tramp = 10u late_reset = 0

* supply ramp
VIN    vin   0     pwl(0 0 {tramp} {vdd})

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* load
* The 1 fF floor keeps the capacitor legal at cload=0.
RLOAD  vout  0     {1.2 / iload}
CLOAD  vout  0     {cload+1f}

* ------------------------------------------------------------------------------
* serial port from the readout domain
* ------------------------------------------------------------------------------
* Cells powered by VOUT drive the pins. RST_N is held low from power-up and
* released at 31 us. With late_reset = 1 the reset is missed at power-up
* instead: RST_N follows VOUT up, the register starts from whatever state
* its cells power up in, the highest code (15) is written at 15 us, and
* RST_N is asserted only from 30 us to 31 us. The write comes once VOUT is
* up at every corner, since writes during the cells' power-up stop the
* simulator (design notes, section 32).

* SCK is a PWL, as in the function bench, so that every edge corner is a
* breakpoint (design notes, section 35).

.param twrite = 15u
VRST   rst_in  0   pwl(0 {1.2*late_reset} 30u {1.2*late_reset} 30.0001u 0 31u 0 31.0001u 1.2)
VSCK   sck_in  0   pwl(0 0 {twrite}      0 {twrite+0.1n}   {1.2*late_reset} {twrite+50n}  {1.2*late_reset} {twrite+50.1n}  0
+                      {twrite+100n} 0 {twrite+100.1n} {1.2*late_reset} {twrite+150n} {1.2*late_reset} {twrite+150.1n} 0
+                      {twrite+200n} 0 {twrite+200.1n} {1.2*late_reset} {twrite+250n} {1.2*late_reset} {twrite+250.1n} 0
+                      {twrite+300n} 0 {twrite+300.1n} {1.2*late_reset} {twrite+350n} {1.2*late_reset} {twrite+350.1n} 0
+                      {twrite+400n} 0 {twrite+400.1n} {1.2*late_reset} {twrite+450n} {1.2*late_reset} {twrite+450.1n} 0)
VSDI   sdi_in  0   pwl(0 0 {twrite-50n} 0 {twrite-49.9n} {1.2*late_reset} {twrite+350n} {1.2*late_reset} {twrite+350.1n} 0)
VLOAD  load_in 0   pwl(0 0 {twrite+350n} 0 {twrite+350.1n} {1.2*late_reset} {twrite+450n} {1.2*late_reset} {twrite+450.1n} 0)

XDRST  rst_n rst_in  vout 0  sg13g2_buf_1
XDSCK  sck   sck_in  vout 0  sg13g2_buf_1
XDSDI  sdi   sdi_in  vout 0  sg13g2_buf_1
XDLOAD load  load_in vout 0  sg13g2_buf_1

XDUT   vin   0     vref  ibias vout  sck  sdi  load  rst_n  kusadaptldo

* ------------------------------------------------------------------------------
* transient and figures
* ------------------------------------------------------------------------------

.options cshunt=1e-15 maxord=1
.control
* Backward Euler and 1 fF on every node carry the register's cells through
* their power-up (design notes, section 32). Backward Euler damps: on the
* 10 us ramp it reads the peak within 1 mV of Gear-2 at tt.
tran 10n 40u 0 20n

meas tran peak_v max v(vout)

* VOUT at the written code before the late reset, and at the reset code after it
meas tran forced_v avg v(vout) from=26e-6 to=30e-6
meas tran reset_v avg v(vout) from=38e-6 to=40e-6

print peak_v
print forced_v
print reset_v
.endc

.end
