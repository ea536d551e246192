* ==============================================================================
* ldo_supply_feedforward.spice  class-AB supply-step sensor into EAO and PG
* ==============================================================================

.subckt ldo_supply_feedforward VIN VSS NBIAS EAO PG

* sense capacitor
XC1   SENSE   VSS     cap_cmim  w=28.85u  l=28.85u                ; 5 pF in four units: with the gain of 2, Cc plus the EAO load
XC3   SENSE   VSS     cap_cmim  w=28.85u  l=28.85u
XC4   SENSE   VSS     cap_cmim  w=28.85u  l=28.85u
XC5   SENSE   VSS     cap_cmim  w=28.85u  l=28.85u

* rise sensor
XM1   SENSE   SENSE   VIN     VIN  sg13_hv_pmos  w=50u  l=1u   ng=5   ; 1 uA standing, 5 uA at 1 V/us, wide so the lag stays small

* fall sensor
XM2   FALL    REPLICA SENSE   VIN  sg13_hv_pmos  w=50u  l=1u   ng=5   ; as XM1, so the replica sets 1 uA through both
XM3   FALL    FALL    SINK    VSS  sg13_hv_nmos  w=40u  l=1u   ng=4   ; cascode gate for XM10
XM4   SINK    SINK    VSS     VSS  sg13_hv_nmos  w=40u  l=2u   ng=4   ; 80 um2: sink matches the source at EAO to a few percent

* replica bias
XM5   STACK   STACK   VIN     VIN  sg13_hv_pmos  w=25u  l=1u   ng=5   ; half of XM1 at half its current
XM6   REPLICA REPLICA STACK   VIN  sg13_hv_pmos  w=25u  l=1u   ng=5   ; half of XM2
XM7   REPLICA NBIAS   VSS     VSS  sg13_hv_nmos  w=1u   l=4u   ng=1   ; 0.5 uA, a quarter of an IBIAS unit
XC2   VIN     REPLICA cap_cmim  w=18u  l=18u                      ; 0.5 pF keeps REPLICA on VIN through a 1 us edge

* source into EAO and PG
XM8   EAO     SENSE   VIN     VIN  sg13_hv_pmos  w=100u l=1u   ng=10  ; gain 2: 10 uA at 1 V/us, Cc x dVIN/dt
XM9   PG      SENSE   VIN     VIN  sg13_hv_pmos  w=25u  l=1u   ng=5   ; gain 0.5: lifts PG on a rise, more costs inner-loop margin at 50 uA

* sink from EAO
* The fall current goes to EAO only. A copy sunk from PG would outrun the
* 3 uA pull-up at 50 uA, turn the follower off and leave PG undriven.
XM10  EAO     FALL    CASCODE VSS  sg13_hv_nmos  w=80u  l=1u   ng=8   ; holds XM11 at the diode's VDS while EAO follows VIN
XM11  CASCODE SINK    VSS     VSS  sg13_hv_nmos  w=80u  l=2u   ng=8   ; gain 2

.ends ldo_supply_feedforward
