* ==============================================================================
* trim_steps.sp            VOUT at every trim code, 1 mA
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param code = 8

* ------------------------------------------------------------------------------
* bench
* ------------------------------------------------------------------------------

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
RLOAD  vout  0     1.2k
CLOAD  vout  0     200p

* switch lines
* The register's place is taken by the kit's switch-driver cell on each
* line, powered from VOUT, whose input selects the code.
V1     in1    0     {1.2 * (abs(code - 1) < 0.5)}
V2     in2    0     {1.2 * (abs(code - 2) < 0.5)}
V3     in3    0     {1.2 * (abs(code - 3) < 0.5)}
V4     in4    0     {1.2 * (abs(code - 4) < 0.5)}
V5     in5    0     {1.2 * (abs(code - 5) < 0.5)}
V6     in6    0     {1.2 * (abs(code - 6) < 0.5)}
V7     in7    0     {1.2 * (abs(code - 7) < 0.5)}
V8     in8    0     {1.2 * (abs(code - 8) < 0.5)}
V9     in9    0     {1.2 * (abs(code - 9) < 0.5)}
V10    in10   0     {1.2 * (abs(code - 10) < 0.5)}
V11    in11   0     {1.2 * (abs(code - 11) < 0.5)}
V12    in12   0     {1.2 * (abs(code - 12) < 0.5)}
V13    in13   0     {1.2 * (abs(code - 13) < 0.5)}
V14    in14   0     {1.2 * (abs(code - 14) < 0.5)}
V15    in15   0     {1.2 * (abs(code - 15) < 0.5)}

XD1    sw1    in1    vout  0  sg13g2_buf_1
XD2    sw2    in2    vout  0  sg13g2_buf_1
XD3    sw3    in3    vout  0  sg13g2_buf_1
XD4    sw4    in4    vout  0  sg13g2_buf_1
XD5    sw5    in5    vout  0  sg13g2_buf_1
XD6    sw6    in6    vout  0  sg13g2_buf_1
XD7    sw7    in7    vout  0  sg13g2_buf_1
XD8    sw8    in8    vout  0  sg13g2_buf_1
XD9    sw9    in9    vout  0  sg13g2_buf_1
XD10   sw10   in10   vout  0  sg13g2_buf_1
XD11   sw11   in11   vout  0  sg13g2_buf_1
XD12   sw12   in12   vout  0  sg13g2_buf_1
XD13   sw13   in13   vout  0  sg13g2_buf_1
XD14   sw14   in14   vout  0  sg13g2_buf_1
XD15   sw15   in15   vout  0  sg13g2_buf_1

XDUT   vin   0     vref  ibias vout  sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15  kusadaptldo_lines

* ------------------------------------------------------------------------------
* operating point at each code
* ------------------------------------------------------------------------------

.control
optran 1 1 1 0 10u 0
let step = 0
while step < 16
  alterparam code = $&step
  reset
  op
  let volt = v(vout)
  echo vout_code_$&step = $&volt
  let step = step + 1
end
.endc

.end
