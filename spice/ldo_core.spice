* ==============================================================================
* ldo_core.spice           amplifier, buffer, bias, compensation, feedforward, boost
* ==============================================================================

.include ldo_error_amp.spice
.include ldo_buffer.spice
.include ldo_adaptive_bias.spice
.include ldo_compensation.spice
.include ldo_supply_feedforward.spice
.include ldo_transient_boost.spice

.subckt ldo_core VIN VSS VREF VFB IBIAS PG VOUT

XAMP   VIN  VSS  VREF  VFB  EAO  NBIAS  NSENSE  TAIL  ldo_error_amp
XBUF   VIN  VSS  EAO   PG   PBIAS                ldo_buffer
XBIAS  VIN  VSS  IBIAS PG   NBIAS  NSENSE  PBIAS  VOUT  ldo_adaptive_bias
XCOMP  EAO  VOUT VSS                             ldo_compensation
XFEED  VIN  VSS  NBIAS EAO  PG                   ldo_supply_feedforward
XBST   VIN  VSS  VREF  VFB  NBIAS  VOUT  TAIL  PG  ldo_transient_boost

.ends ldo_core
