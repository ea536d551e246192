* ==============================================================================
* function.sp              power-up, reset, regulation and a trim write at 1 mA
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param code = 12 twrite = 62u
.func bit(c, weight) = floor(c / weight) - 2 * floor(c / (2 * weight))

* supply ramp
VIN    vin   0     pwl(0 0 10u {vdd})

* reference through the reference's own resistance
VREFS  vrefs 0     1.1
RREF   vrefs vref  20k

* bias from a PMOS mirror on VIN
XMB1   pb    pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
XMB2   ibias pb    vin   vin   sg13_hv_pmos  w=4u  l=4u  ng=1
IREF   pb    0     2u

* load
RLOAD  vout  0     1.2k
CLOAD  vout  0     200p

* ------------------------------------------------------------------------------
* serial port from the readout domain
* ------------------------------------------------------------------------------
* Cells powered by VOUT drive the pins, so nothing is driven while VOUT is
* down. RST_N is held low from power-up and released at 20 us. The write
* shifts the code MSB first on four rising SCK edges and loads it on a fifth
* with LOAD high, at 10 MHz.

* SCK is a PWL so that every corner of its edges is a breakpoint. As a
* pulse, ngspice dropped the breakpoint at the end of the fifth rise, took
* one 2 ns step across the edge, and the cells' Newton iteration diverged
* (design notes, section 35).

VRST   rst_in  0   pwl(0 0 20u 0 20.0001u 1.2)
VSCK   sck_in  0   pwl(0 0 {twrite}      0 {twrite+0.1n}   1.2 {twrite+50n}  1.2 {twrite+50.1n}  0
+                      {twrite+100n} 0 {twrite+100.1n} 1.2 {twrite+150n} 1.2 {twrite+150.1n} 0
+                      {twrite+200n} 0 {twrite+200.1n} 1.2 {twrite+250n} 1.2 {twrite+250.1n} 0
+                      {twrite+300n} 0 {twrite+300.1n} 1.2 {twrite+350n} 1.2 {twrite+350.1n} 0
+                      {twrite+400n} 0 {twrite+400.1n} 1.2 {twrite+450n} 1.2 {twrite+450.1n} 0)
VSDI   sdi_in  0   pwl(0 0 {twrite-50n} 0 {twrite-49.9n} {1.2*bit(code,8)}
+                      {twrite+50n} {1.2*bit(code,8)} {twrite+50.1n} {1.2*bit(code,4)}
+                      {twrite+150n} {1.2*bit(code,4)} {twrite+150.1n} {1.2*bit(code,2)}
+                      {twrite+250n} {1.2*bit(code,2)} {twrite+250.1n} {1.2*bit(code,1)}
+                      {twrite+350n} {1.2*bit(code,1)} {twrite+350.1n} 0)
VLOAD  load_in 0   pwl(0 0 {twrite+350n} 0 {twrite+350.1n} 1.2 {twrite+450n} 1.2 {twrite+450.1n} 0)

XDRST  rst_n rst_in  vout 0  sg13g2_buf_1
XDSCK  sck   sck_in  vout 0  sg13g2_buf_1
XDSDI  sdi   sdi_in  vout 0  sg13g2_buf_1
XDLOAD load  load_in vout 0  sg13g2_buf_1

XDUT   vin   0     vref  ibias vout  sck  sdi  load  rst_n  kusadaptldo

* ------------------------------------------------------------------------------
* transient and figures
* ------------------------------------------------------------------------------
* Regulation is judged at the reset code, before the write. The write moves
* VOUT by four trim steps, about 0.92 %.

* With the register's cells on VOUT, Gear-2 stops with "timestep too small"
* at ss_cold, both while the cells power up and at clock edges. Backward
* Euler and 1 fF on every node carry it through (design notes, section 32).
* The bench sources switch in 0.1 ns, since slower edges into the pin cells
* failed more often.
.options cshunt=1e-15 maxord=1
.tran 10n 75u 0 20n
.meas tran vout_avg avg v(vout) from=50u to=60u
.meas tran vout_dev max par('abs(v(vout)-1.2)') from=50u to=60u
.meas tran error_pct param='vout_dev/1.2*100'
.meas tran vout_written avg v(vout) from=70u to=75u
.meas tran write_step_pct param='(vout_written/vout_avg-1)*100'
.end
