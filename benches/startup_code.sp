* ==============================================================================
* startup_code.sp          supply ramp with the divider held at one code
* ==============================================================================

.include ../spice/kusadaptldo.spice

.param iload = 50u cload = 200p tramp = 10u code = 15

* supply ramp
VIN    vin   0     pwl(0 0 {tramp} {vdd})

* ramp time as a node, for the figures
VRAMP  tramp 0     {tramp}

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

* switch lines
* Until RST_N has acted the register can hold any code. Here the kit's
* switch-driver cell on each line, powered from VOUT, holds the code from
* power-up, so the divider comes up at it.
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
* transient and figures
* ------------------------------------------------------------------------------

.control
tran 10n 40u 0 20n

meas tran peak_v max v(vout)

* The last sample outside 1.2 V +-3 % marks the final entry. A VOUT that
* never enters, or leaves again, reads as the whole 40 us run.
let outside   = abs(v(vout) - 1.2) gt 0.036
let settle_us = vecmax(outside * time) * 1e6

* ring-down
* Time from the end of the ramp to the last sample outside 1 % of the final
* value, the mean of the last 2 us.
meas tran vout_end avg v(vout) from=38e-6 to=40e-6
let t_ramp  = v(tramp)[0]
let ringing = (time ge t_ramp) and (abs(v(vout) - vout_end) gt 0.01 * vout_end)
let ring_us = vecmax(ringing * (time - t_ramp)) * 1e6

print peak_v
print settle_us
print ring_us
.endc

.end
