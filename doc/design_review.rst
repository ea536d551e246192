=============================
kusadaptldo design review
=============================

1. Scope
========

The plan was reviewed against the specification before design work began, and a second set of cases was raised later from the plan alone. Each finding below names its failing case, its severity, the fix or the reason for none, and the test or run that now covers it. Figures name their run. "loop", "startup" and the other bench names refer to the decks in benches/, run through ``signoff sim`` or ``signoff run`` on the schematic with estimated wire loads. Runs marked "review" are recorded in runs/review.txt by ``make review``. Block figures (amp_block, bias_block) come from ``signoff sim`` of those benches at the three corners on the same revision.

2. Serious findings
===================

The table below lists the findings that needed a run or test in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 10 us supply ramp to 3.3 V at 50 uA and 10 mA. Once the loop closes, EAO must rise with VIN at 0.33 V/us, so about Cc x 0.33 V/us must be pushed into Cc. A weak-inversion pair with a 400 kHz bandwidth cannot do it (Itail/Cc is 0.2 V/us at 50 uA in amp_block), and VOUT overshoots well past 1.32 V.
     - serious
     - A 1 pF MIM capacitor from VIN feeds a mirror chain with a gain of ten into EAO, so a rising VIN supplies about Cc x dVIN/dt. The path carries no current at DC. The sense current is cascoded from NBIAS, so the load-tracking tail cannot starve the amplifier while VIN is below 2 V. Worst peak 1.1998 V, worst time 12.9 us.
     - startup_time and startup_peak rows, every corner, both loads. Review run R1 at tt: 1.1985 V and 11.3 us at 50 uA, 1.1985 V and 6.4 us at 10 mA.
   * - R2
     - PSRR at 10 kHz, 5 mA, 3.3 V, 200 pF. The Miller capacitor holds EAO to VOUT above the dominant pole, so the rejection is about abs(1 + T(10 kHz)), which a fixed 400 kHz bandwidth leaves near 31 dB.
     - serious
     - 3.5 sense currents are added to the 2 uA fixed tail, so the amplifier's gm rises from 23 uS at 50 uA to 108 uS at 5 mA (amp_block, tt). No rejection is credited to PG following VIN.
     - psrr_10k row, every corner: worst 44.0 dB at ss_cold. Review run R2 at tt: 44.3 dB, and T at 10 kHz of 44.4 dB at 5 mA and 200 pF.
   * - R3
     - Loop at 50 uA with 0 pF. The Miller path (EAO, follower, PG, pass, VOUT, Rz, Cc) is a second loop that a break at VFB leaves closed.
     - serious
     - The loop bench breaks at PG too, by double injection, and both margins are judged. Rz was cut from 10 kOhm to 250 Ohm, the pass device from 2.8 mm to 2 mm, the minimum pull-up to 3 uA, and the sense share of the pull-up raised to two sense currents.
     - phase_margin row, both breaks, every load, capacitance and corner: worst 54.6 deg. Review run R3 at tt: 56.1 deg at the PG break. A 0.5 mA step on 10 mA at 0 pF settles to 0.5 mV in 196 ns (ss_cold) and 208 ns (ff_hot).

3. Minor findings
=================

The table below lists the minor findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - ID
     - Failing case
     - Fix or reason
     - Covered by
   * - M1
     - Load regulation at 2.5 V, ss_cold, is set by the gain from VFB to PG with EAO near its floor, not by the loop gain at large.
     - The amplifier keeps 39 dB at ss_cold and 10 mA with EAO at 0.61 V (amp_block).
     - load_regulation row: worst 2.4 mV.
   * - M2
     - A follower with its bulk at VIN loses about 0.3 V to body effect at ss_cold, 2.5 V, 10 mA.
     - The follower sits in its own well tied to PG.
     - dc rows at ss_cold and 2.5 V, and vout_2v3 at 2.3 V: 1.1965 V.
   * - M3
     - The nulling zero can put a shelf in the loop gain near 0 dB, so a measurement that takes the first crossing can pass a loop that crosses again.
     - The loop measurement takes the worst margin over every 0 dB crossing and prints the gain margin. Rz is now small enough that no shelf appears.
     - tcltest cases with a shelf, worst crossing first and last.
   * - M4
     - The start-up peak was read only during the ramp.
     - The peak is taken over the whole 40 us run.
     - startup_peak row.
   * - M5
     - An ideal IBIAS source delivers current at VIN = 0.
     - Every bench draws IBIAS from a PMOS mirror on the supply. The minimum bias reaches 90 % of its final value at 0.93 V to 1.09 V of supply (bias_block at the three corners).
     - startup rows.
   * - M6
     - The headroom chain used a typical-cold threshold.
     - The pass device carries 10 mA at a VSG of 1.10 V at ss_cold (bias_block), which leaves EAO at 0.61 V at 2.5 V.
     - dc rows at ss_cold.
   * - M7
     - Minimum-width rhigh units add about 2 mV of VOUT sigma.
     - The divider units are 1 um wide and 35 um long.
     - vout_low and vout_high over 30 samples: 1.1916 V to 1.2033 V.
   * - M8
     - Independent ranges for the tail, Cc and the pull-up did not close.
     - Sizes were set from the ratios Itail/Cc and Ipu/CPG and checked in the loop bench.
     - phase_margin and psrr_10k rows.
   * - M9
     - PSRR at 1 MHz reaches only a few dB.
     - No fix. The stretch row is printed unmet: 4.9 dB at ss_cold.
     - psrr_1meg stretch row.
   * - M10
     - The CI run count left out the faults and the analog configuration.
     - The whole run of the models configuration takes about 20 s on 8 cores, with about 220 simulations.
     - CI time.

4. Second review of the plan
============================

The table below lists the cases raised from the plan after the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - ID
     - Failing case
     - Fix or reason
     - Covered by
   * - S1
     - Linearising the input pair to slew Cc at start-up caps the amplifier's gm, so the 5 mA bandwidth and the 10 kHz rejection are lost, and a pair with a gm/ID of 11 still leaves about 130 mV of error at start-up.
     - The pair stays in weak inversion, unlinearised. A comparator slew boost was tried and oscillated during the ramp (design notes, section 3). The supply-ramp feedforward of R1 supplies Cc x dVIN/dt before VOUT reaches regulation and carries no current at DC.
     - startup_peak and psrr_10k rows, every corner, and two rows of the project's own on the ramp_feed bench: at least 2.5 uA into EAO during a 0.33 V/us ramp (worst 3.05 uA at ss_cold, which with the 2 uA tail covers Cc x 0.33 V/us at the wcs capacitor corner) and at most 20 nA left 50 us after it (worst 10.2 nA).
