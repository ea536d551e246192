* ==============================================================================
* ldo_transient_boost.spice  window detector on VFB: clamp, pass-gate sink, tail boost
* ==============================================================================
* Inside the window both detectors are off, so the loop's small-signal
* response is that of the amplifier alone.

.subckt ldo_transient_boost VIN VSS VREF VFB NBIAS VOUT TAIL PG

* replica error pair
XM1   DA    VFB   RT    VSS  sg13_hv_nmos  w=80u  l=2u   ng=8   ; 160 um2 for about 1 mV offset, W/L 40 keeps it in weak inversion
XM2   DB    VREF  RT    VSS  sg13_hv_nmos  w=80u  l=2u   ng=8
XM3   RT    NBIAS VSS   VSS  sg13_hv_nmos  w=16u  l=4u   ng=4   ; four IBIAS units: 8 uA sets the detectors' gain
XM4   DA    DA    VIN   VIN  sg13_hv_pmos  w=8u   l=1u   ng=1   ; 4 uA at rest; short L keeps DA fast
XM5   DB    DB    VIN   VIN  sg13_hv_pmos  w=8u   l=1u   ng=1
XR1   DA    VIN   VSS   rhigh  w=0.5u  l=370u  b=0              ; 1 MOhm: returns DA to VIN when IBIAS is absent, so the copy does not float on
XR2   DB    VIN   VSS   rhigh  w=0.5u  l=370u  b=0

* over detector: VOUT above the window
XM6   XO    DA    VIN   VIN  sg13_hv_pmos  w=8u   l=1u   ng=1   ; copy of the VFB side, about 3.4 uA at rest
XM7   XO    NBIAS VSS   VSS  sg13_hv_nmos  w=8.0u l=4u   ng=2   ; threshold 4 uA, about 1.2 x the copy at rest
XM8   XO    XO    VSS   VSS  sg13_hv_nmos  w=1u   l=0.5u ng=1   ; takes the excess over the threshold; small, so XO is fast
XR3   XO    VSS   VSS   rhigh  w=0.5u  l=740u  b=0              ; 2 MOhm: soaks up a mismatch excess, so the clamp stays off at rest
XM9   TAIL  XO    VSS   VSS  sg13_hv_nmos  w=24u  l=0.5u ng=4   ; 24 x the excess: more tail while EAO must rise
XM10  VOUT  XO    VSS   VSS  sg13_hv_nmos  w=600u l=0.5u ng=60  ; 600 x: about 1 mA clamp 90 mV over, for the last tens of ns of a release

* under detector: VOUT below the window
XM11  XU    DB    VIN   VIN  sg13_hv_pmos  w=16u  l=1u   ng=2   ; two copies of the VREF side: twice the current that charges XU on a fast fall
XM12  XU    NBIAS VSS   VSS  sg13_hv_nmos  w=16u  l=3.8u ng=4   ; threshold about 1.24 x the copies at rest: clears the amplifier's offset over mismatch at ss_cold
XM13  XU    XU    VSS   VSS  sg13_hv_nmos  w=1u   l=0.5u ng=1   ; takes the excess over the threshold
XM14  TAIL  XU    VSS   VSS  sg13_hv_nmos  w=6u   l=0.5u ng=1   ; 6 x the excess of the two copies: more tail while EAO must fall; 12 x lowered the step's floor
XM15  PG    XU    VSS   VSS  sg13_hv_nmos  w=5u   l=0.5u ng=1   ; 5 x: about 25 uA pass-gate sink 90 mV under with the two copies; more rings at 200 pF

* VOUT floor
* When VREF arrives late, the under detector pulls EAO and DB down fast, and
* Cc and XC1 drag an unloaded VOUT below ground with them. XM16 mirrors the
* NBIAS diode with its source at VOUT, so it turns on as VOUT nears ground.
XM16  VIN   NBIAS VOUT  VSS  sg13_hv_nmos  w=40u  l=1u   ng=4   ; W/L 40 against the diode's 1: about 80 uA at ground, off at 1.2 V

* capacitors
XC1   DB    VOUT  cap_cmim  w=26.1u  l=26.1u                      ; 2 pF in two units: a fast VOUT fall pulls DB down and starts the under detector early
XC3   DB    VOUT  cap_cmim  w=26.1u  l=26.1u
XC2   PG    VOUT  cap_cmim  w=26u  l=26u                          ; 1 pF across the pass device damps the gate-sink loop at 200 pF

.ends ldo_transient_boost
