* ==============================================================================
* kusadaptldo.spice        capacitor-less LDO, 1.2 V from 2.5 V to 3.6 V
* ==============================================================================

.include ldo_core.spice
.include ldo_pass.spice
.include ldo_divider.spice

* benches/loop.sp holds a copy of this level with VFB and PG cut open for
* the loop breaks, so any change here must be made there too.

.subckt kusadaptldo VIN VSS VREF IBIAS VOUT

XCORE  VIN  VSS  VREF  VFB  IBIAS  PG  VOUT  ldo_core
XPASS  VIN  PG   VOUT                        ldo_pass
XDIV   VOUT VFB  VSS                         ldo_divider

* wire load
XC1    VOUT VSS  cparasitic  c=500f                               ; output bus to the readout domain
XC2    PG   VSS  cparasitic  c=200f                               ; gate bus along the pass array

.ends kusadaptldo
