* ==============================================================================
* ldo_trim_hold.spice      trim switch drivers held at the reset code
* ==============================================================================

* The switch-driver cells of ldo_trim with their inputs tied to code 8, for
* benches in which the register does not act.

.subckt ldo_trim_hold SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 VDD VSS
XD1   SW1   VSS  VDD  VSS  sg13g2_buf_1
XD2   SW2   VSS  VDD  VSS  sg13g2_buf_1
XD3   SW3   VSS  VDD  VSS  sg13g2_buf_1
XD4   SW4   VSS  VDD  VSS  sg13g2_buf_1
XD5   SW5   VSS  VDD  VSS  sg13g2_buf_1
XD6   SW6   VSS  VDD  VSS  sg13g2_buf_1
XD7   SW7   VSS  VDD  VSS  sg13g2_buf_1
XD8   SW8   VDD  VDD  VSS  sg13g2_buf_1
XD9   SW9   VSS  VDD  VSS  sg13g2_buf_1
XD10  SW10  VSS  VDD  VSS  sg13g2_buf_1
XD11  SW11  VSS  VDD  VSS  sg13g2_buf_1
XD12  SW12  VSS  VDD  VSS  sg13g2_buf_1
XD13  SW13  VSS  VDD  VSS  sg13g2_buf_1
XD14  SW14  VSS  VDD  VSS  sg13g2_buf_1
XD15  SW15  VSS  VDD  VSS  sg13g2_buf_1
.ends ldo_trim_hold
