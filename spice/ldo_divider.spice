* ==============================================================================
* ldo_divider.spice        rhigh feedback divider with tap-to-VSS trim
* ==============================================================================

.subckt ldo_divider VOUT VFB VSS SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15

* upper unit
XR1   VOUT  VFB   VSS   rhigh  w=1u  l=35u    b=0                 ; 50 kOhm, 1 um wide for matching

* fixed lower part
XR2   VFB   N1    VSS   rhigh  w=1u  l=35u    b=0
XR3   N1    N2    VSS   rhigh  w=1u  l=35u    b=0
XR4   N2    N3    VSS   rhigh  w=1u  l=35u    b=0
XR5   N3    N4    VSS   rhigh  w=1u  l=35u    b=0
XR6   N4    N5    VSS   rhigh  w=1u  l=35u    b=0
XR7   N5    N6    VSS   rhigh  w=1u  l=35u    b=0
XR8   N6    N7    VSS   rhigh  w=1u  l=35u    b=0
XR9   N7    N8    VSS   rhigh  w=1u  l=35u    b=0
XR10  N8    N9    VSS   rhigh  w=1u  l=35u    b=0
XR11  N9    P15   VSS   rhigh  w=1u  l=7.41u  b=0                 ; code 15 sets VOUT 1.61 % high

* trim segments
* Code k grounds tap Pk. The lower part falls from 11 units at code 8 towards
* 9.2 units at code 15, where each ohm moves VOUT twice as far as at code 0,
* so the segments grow downwards to keep every step at 0.23 % of VOUT.
XS15  P15   P14   VSS   rhigh  w=1u  l=7.56u  b=0
XS14  P14   P13   VSS   rhigh  w=1u  l=7.93u  b=0
XS13  P13   P12   VSS   rhigh  w=1u  l=8.33u  b=0
XS12  P12   P11   VSS   rhigh  w=1u  l=8.76u  b=0
XS11  P11   P10   VSS   rhigh  w=1u  l=9.22u  b=0
XS10  P10   P9    VSS   rhigh  w=1u  l=9.72u  b=0
XS9   P9    P8    VSS   rhigh  w=1u  l=10.27u b=0
XS8   P8    P7    VSS   rhigh  w=1u  l=10.86u b=0
XS7   P7    P6    VSS   rhigh  w=1u  l=11.5u  b=0
XS6   P6    P5    VSS   rhigh  w=1u  l=12.19u b=0
XS5   P5    P4    VSS   rhigh  w=1u  l=12.96u b=0
XS4   P4    P3    VSS   rhigh  w=1u  l=13.79u b=0
XS3   P3    P2    VSS   rhigh  w=1u  l=14.71u b=0
XS2   P2    P1    VSS   rhigh  w=1u  l=15.73u b=0
XS1   P1    VSS   VSS   rhigh  w=1u  l=17.02u b=0                 ; all switches off: 1.84 % low

* tap switches
* Taps sit at 0.4 V or less, so a 1.2 V gate drive from the readout domain
* turns an sg13_hv NMOS to VSS fully on at every corner. 160 to 410 Ohm on,
* at most 4 % of the smallest segment, and under 1 nA off at 125 C.
XM1   P1    SW1   VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM2   P2    SW2   VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM3   P3    SW3   VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM4   P4    SW4   VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM5   P5    SW5   VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM6   P6    SW6   VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM7   P7    SW7   VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM8   P8    SW8   VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM9   P9    SW9   VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM10  P10   SW10  VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM11  P11   SW11  VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM12  P12   SW12  VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM13  P13   SW13  VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM14  P14   SW14  VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4
XM15  P15   SW15  VSS   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=4

* wire load
XC1   VFB   VSS   cparasitic  c=30f                               ; tap to the amplifier input

.ends ldo_divider
