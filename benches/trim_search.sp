* ==============================================================================
* trim_search.sp           every trim code written in turn, one sample
* ==============================================================================
* Template of tcl/trim_search.tcl, which fills the @...@ fields.

.include @HEADER@
.include @NETLIST@

@TOP@

* supply
VIN    vin   0     @SUPPLY@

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
* RST_N is low at the operating point, so the register starts at its reset
* code, and is released at 0.3 us.

VRST   rst_in  0   pwl(0 0 0.3u 0 0.3001u 1.2)
VSCK   sck_in  0   pwl(@SCK@)
VSDI   sdi_in  0   pwl(@SDI@)
VLOAD  load_in 0   pwl(@LOAD@)

XDRST  rst_n rst_in  vout 0  sg13g2_buf_1
XDSCK  sck   sck_in  vout 0  sg13g2_buf_1
XDSDI  sdi   sdi_in  vout 0  sg13g2_buf_1
XDLOAD load  load_in vout 0  sg13g2_buf_1

XDUT   vin   0     vref  ibias vout  sck  sdi  load  rst_n  kusadaptldo

* ------------------------------------------------------------------------------
* transient
* ------------------------------------------------------------------------------

@OPTIONS@

.control
* A failed operating point must stop the run, not become a transient one
* that leaves the register's latches undecided.
optran 1 1 1 0 10u 0
@TEMP@
tran 10n @END@ 0 20n
meas tran vout_reset avg v(vout) from=0.05u to=0.25u
@MEASURES@
.endc

.end
