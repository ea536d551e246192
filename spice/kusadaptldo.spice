* ==============================================================================
* kusadaptldo.spice        capacitor-less LDO, 1.2 V from 2.5 V to 3.6 V
* ==============================================================================

.include ldo_core.spice
.include ldo_pass.spice
.include ldo_divider.spice
.include ldo_trim.spice
.include ldo_trim_hold.spice

* benches/loop.sp holds a copy of the held level with VFB and PG cut open
* for the loop breaks, so any change here must be made there too.

.subckt kusadaptldo VIN VSS VREF IBIAS VOUT SCK SDI LOAD RST_N

XCORE  VIN  VSS  VREF  VFB  IBIAS  PG  VOUT  ldo_core
XPASS  VIN  PG   VOUT                        ldo_pass
XDIV   VOUT VFB  VSS   SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15  ldo_divider
XTRIM  SCK  SDI  LOAD  RST_N  SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15  VOUT VSS  ldo_trim

* wire load
XC1    VOUT VSS  cparasitic  c=500f                               ; output bus to the readout domain
XC2    PG   VSS  cparasitic  c=200f                               ; gate bus along the pass array

.ends kusadaptldo

* ------------------------------------------------------------------------------
* register held at the reset code
* ------------------------------------------------------------------------------
* The same macro with the trim logic replaced by its switch-driver cells, tied
* to the reset code, for benches in which the register does not act. The
* serial pins are left out.

.subckt kusadaptldo_held VIN VSS VREF IBIAS VOUT

XCORE  VIN  VSS  VREF  VFB  IBIAS  PG  VOUT  ldo_core
XPASS  VIN  PG   VOUT                        ldo_pass
XDIV   VOUT VFB  VSS   SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15  ldo_divider
XHOLD  SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15  VOUT VSS  ldo_trim_hold

* wire load
XC1    VOUT VSS  cparasitic  c=500f
XC2    PG   VSS  cparasitic  c=200f

.ends kusadaptldo_held

* ------------------------------------------------------------------------------
* switch lines brought out
* ------------------------------------------------------------------------------
* The same macro with the switch lines as pins, for benches whose own
* switch-driver cells set a code that the register would not start in.

.subckt kusadaptldo_lines VIN VSS VREF IBIAS VOUT SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15

XCORE  VIN  VSS  VREF  VFB  IBIAS  PG  VOUT  ldo_core
XPASS  VIN  PG   VOUT                        ldo_pass
XDIV   VOUT VFB  VSS   SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15  ldo_divider

* wire load
XC1    VOUT VSS  cparasitic  c=500f
XC2    PG   VSS  cparasitic  c=200f

.ends kusadaptldo_lines
