* ==============================================================================
* ldo_divider.spice        rhigh feedback divider, 12 equal units
* ==============================================================================

.subckt ldo_divider VOUT VFB VSS

* upper unit
XR1   VOUT  VFB   VSS   rhigh  w=1u  l=35u  b=0                   ; 50 kOhm, 1 um wide for matching

* lower eleven units
XR2   VFB   N1    VSS   rhigh  w=1u  l=35u  b=0
XR3   N1    N2    VSS   rhigh  w=1u  l=35u  b=0
XR4   N2    N3    VSS   rhigh  w=1u  l=35u  b=0
XR5   N3    N4    VSS   rhigh  w=1u  l=35u  b=0
XR6   N4    N5    VSS   rhigh  w=1u  l=35u  b=0
XR7   N5    N6    VSS   rhigh  w=1u  l=35u  b=0
XR8   N6    N7    VSS   rhigh  w=1u  l=35u  b=0
XR9   N7    N8    VSS   rhigh  w=1u  l=35u  b=0
XR10  N8    N9    VSS   rhigh  w=1u  l=35u  b=0
XR11  N9    N10   VSS   rhigh  w=1u  l=35u  b=0
XR12  N10   VSS   VSS   rhigh  w=1u  l=35u  b=0

* wire load
XC1   VFB   VSS   cparasitic  c=30f                               ; tap to the amplifier input

.ends ldo_divider
