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
     - The supply feedforward (a 5 pF MIM capacitor on a class-AB sensor, with gain-2 mirrors into EAO) supplies about Cc x dVIN/dt while VIN rises. It replaced the first fix, a one-way 1 pF path with a gain of ten (L1 and F1 below). The sense current is cascoded from NBIAS, so the load-tracking tail cannot starve the amplifier while VIN is below 2 V.
     - startup_time and startup_peak rows, every corner, both loads, at 200 pF and at 0 pF: worst peak 1.2001 V (ff_hot, 50 uA), worst time 6.48 us (ss_cold, 10 mA, 0 pF). Review run R1 at tt: 1.1982 V and 4.19 us at 50 uA, 1.1983 V and 6.02 us at 10 mA.
   * - R2
     - PSRR at 10 kHz, 5 mA, 3.3 V, 200 pF. The Miller capacitor holds EAO to VOUT above the dominant pole, so the rejection is about abs(1 + T(10 kHz)), which a fixed 400 kHz bandwidth leaves near 31 dB.
     - serious
     - 3.5 sense currents are added to the 2 uA fixed tail, so the amplifier's gm rises from 23 uS at 50 uA to 108 uS at 5 mA (amp_block, tt). No rejection is credited to PG following VIN.
     - psrr_10k row, every corner: worst 62.93 dB at ss_cold. Review run R2 at tt: 67.7 dB, and T at 10 kHz of 44.5 dB at 5 mA and 200 pF.
   * - R3
     - Loop at 50 uA with 0 pF. The Miller path (EAO, follower, PG, pass, VOUT, Rz, Cc) is a second loop that a break at VFB leaves closed.
     - serious
     - The loop bench breaks at PG too, by double injection, and both margins are judged. Rz was cut from 10 kOhm to 250 Ohm, the pass device from 2.8 mm to 2 mm, the minimum pull-up to 3 uA, and the sense share of the pull-up raised to two sense currents.
     - phase_margin row, both breaks, every load, capacitance and corner: worst 60.8 deg (ff_hot, 50 uA, 200 pF, PG break). Review run R3 at tt: 72.1 deg at the PG break. A 0.5 mA step on 10 mA at 0 pF settles to 0.5 mV in 155 ns (ss_cold) and 173 ns (ff_hot).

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
     - vout_low and vout_high over 30 samples: 1.1917 V to 1.2074 V.
   * - M8
     - Independent ranges for the tail, Cc and the pull-up did not close.
     - Sizes were set from the ratios Itail/Cc and Ipu/CPG and checked in the loop bench.
     - phase_margin and psrr_10k rows.
   * - M9
     - PSRR at 1 MHz reaches only a few dB.
     - No fix. The stretch row is printed unmet: 4.9 dB at ss_cold on the first circuit, 7.28 dB at ff_hot on the repaired schematic and 7.27 dB with the extracted core (design notes, section 13).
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
     - startup_peak and psrr_10k rows, every corner, and two rows of the project's own on the ramp_feed bench: at least 2.5 uA into EAO during a 0.33 V/us ramp (worst 3.14 uA at ff_hot, which with the 2 uA tail covers Cc x 0.33 V/us at the wcs capacitor corner) and at most 20 nA left 50 us after it (worst 0.0017 nA).

5. Review of the first circuit
==============================

The first circuit met every row on the schematic but failed between the rows. The table below lists the cases raised against it, with the fix and the run that now covers each. Figures come from ``signoff sim`` of the named bench at tt, ss_cold and ff_hot on this revision, and from ``make crossings`` (runs/crossings.txt) and ``make mismatch`` (runs/mismatch.txt).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Supply steps between 2.5 V and 3.6 V with 1.1 us edges at 50 uA and 1 mA: VOUT reached 1.89 V on a rise and 0.26 V on a fall (ss_cold, 0 pF). The pass gate could not follow a rise with 3 uA of pull-up, and EAO could not follow a fall with a 2 uA tail.
     - serious
     - The two-way supply feedforward: a 5 pF capacitor on VIN, a class-AB sensor restored at DC by a replica, and gain-2 mirrors that source into EAO on a rise and sink from it on a fall, with a half copy of the rise current into PG (design notes, section 9).
     - linestep_high and linestep_low rows (own), 50 uA, 1 mA and 10 mA, 0 pF and 200 pF, every corner: worst 1.285 V and 1.106 V (ff_hot, 50 uA, 0 pF). The crossings stay between 1.095 V and 1.301 V (ss_hot_low, 50 uA, 0 pF), and 30 mismatch samples at the worst case stay between 1.100 V and 1.289 V (runs/mismatch.txt).
   * - L2
     - Load steps from 50 uA to 10 mA and back with 1 us edges: 0.886 V on the step and 1.76 V on the release (ff_hot). The pass gate is in weak inversion at 50 uA, the Miller capacitor ties EAO to VOUT, and the pull-up and tail fall with the sense current on a release.
     - serious
     - The transient boost, a new block: a replica error pair as a window detector of about 10 mV at VFB, whose over side raises the amplifier tail and clamps VOUT and whose under side raises the tail and pulls PG down, with 1 pF across the pass device. A bleed of twenty sense currents on VOUT, held for 1.6 us, and a 3 uA minimum pull-up leg (design notes, sections 11 and 12).
     - fullstep_high and fullstep_low rows (own), 0 pF and 200 pF, every corner: worst 1.290 V and 1.072 V (ff_hot, 0 pF). The crossings stay between 1.063 V (ss_hot_low, 0 pF) and 1.293 V (ff_hot_low, 0 pF), and 30 mismatch samples at the worst case stay between 1.068 V and 1.306 V (runs/mismatch.txt).
   * - F1
     - The ramp feedforward had no DC restore, so after a supply fall the next rise got no feedforward: VOUT peaked at 1.93 V to 2.11 V on 3.6 V to 2.5 V to 3.6 V at 50 uA.
     - serious
     - Replaced by the supply feedforward of L1, whose sensor node is held at its rest voltage by the replica at both supplies.
     - The linestep bench's second rise, in the L1 rows. feed_block prints the standing currents at both supplies and the edge currents.
   * - F4
     - The sense PMOS copies 1/1088 of the pass current at 2.5 V and 10 mA (ss_cold), 9 % below its ratio, because its cascode leaves it less drain voltage than the pass device.
     - minor
     - None. The ratio feeds only the adaptive tail and pull-up, whose ranges absorb 9 %.
     - bias_block at the crossings (runs/crossings.txt), sense_ratio_10m.
   * - F5
     - At ss_cold and 10 mA the 37 uA tail left the load-tracking tail device 10 mV below saturation, and 5 mV below at ss, 125 C and 2.5 V.
     - minor
     - Every device of the sense mirror (diode, pull-up copy, tail copy) doubled in width at the same ratio (design notes, section 10).
     - amp_block at the crossings (runs/crossings.txt): tail node against the saturation voltage of the tail device at 10 mA.

6. Review of the repaired circuit
=================================

The changed netlists (supply feedforward, transient boost, adaptive bias, amplifier and core) were read against the specification and the review above, with no other input, and each case was checked with ngspice runs on the kit's corner models made for the review. The review was made on the revision before the threshold of the transient boost was raised from 1.1 to 1.2 times the copy at rest and before the VOUT floor was added. The table below lists its findings, with the fix and the run that covered each on the schematic with estimated wire loads (revision d1545a3), before the core was drawn. Section 7 gives what the extraction moved; the rows named below are judged with the extracted core on this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - B1
     - Under detector on at rest. The loop holds VFB up to 4.3 mV below VREF (ss_cold, 10 mA), and with a threshold only 7 % above the copy at rest the pass-gate sink carried more than 50 nA at rest in 14 to 18 of 30 samples at ss_cold. With the detector on, the fast path around Cc cut the PG-break margin to 29 deg to 44 deg in the review's runs with a forced 4 mV offset.
     - high
     - Threshold raised to 1.2 times the copy at rest (design notes, section 12).
     - rest_gate_sink, rest_tail_boost and rest_clamp rows (own, rest bench), closed loop, 30 samples at every corner, 50 uA and 10 mA, 2.5 V and 3.6 V: at most 5.9 nA, 11.6 nA and 0.28 uA. The loop bench at all six load and capacitance cases of each corner over 30 samples (``signoff sim signoff/kusadaptldo.toml loop --corner C --at iload=I --at cload=L --samples 30``): worst 60.4 deg. The boost_clamp_rest and boost_tail_rest rows.
   * - B2
     - The detectors shape the 1 mA to 5 mA undershoot (17.5 mV as drawn against 27.6 mV with their outputs off at tt), and the model that the specification describes has no term for them, so it would miss the 20 % agreement.
     - high
     - Open. The model must carry an event-free detector term fitted from the boost_block bench, or the agreement row will miss. The model is not built yet.
     - model_undershoot row, pending.
   * - B3
     - Each supply rise turns the under detector on while the clamp is on, because XC1 ties DB to VOUT and the diode must charge it as VIN rises. Sink and clamp overlap for up to 2.1 us at 50 uA and 1 mA.
     - medium
     - None. The review's run with XC1 removed left the linestep peak unchanged (1.2817 V against 1.2812 V), and XC1 is worth 17 mV to 23 mV on the load step. The overlap costs charge, not regulation.
     - linestep rows.
   * - B4
     - VREF arriving 30 us after the supply pulled VOUT to -0.50 V at ss_cold, 50 uA, 0 pF (late bench, scratch run with a minimum measurement). The under detector pulls EAO and DB down fast, and Cc and XC1 drag the unloaded VOUT below ground, which would forward-bias the readout domain's junctions.
     - medium
     - An NMOS from VIN to VOUT with its gate at NBIAS (XM16) sources current once VOUT falls below ground (design notes, section 14).
     - late_low row (own), at least -0.1 V: worst 3.5 uV above ground (tt, 10 mA, both late).
   * - B5
     - A supply dip from 3.3 V to 1.6 V and back at 1 V/us overshoots on recovery: 1.327 V at ss_cold, 0 pF, 50 uA, and 1.391 V with 1.7 V/us edges. The loop winds up in dropout.
     - medium
     - None. The dip leaves the specified supply range of 2.5 V to 3.6 V. The README states that dips below 2.5 V are not covered.
     - Not run in the project.
   * - B6
     - The held bleed is a path from PG through the sense device to VOUT, and the loop bench's PG break leaves the sense gate on the driver side, so the return ratio is negative at DC at that break.
     - medium
     - None. The review's runs give the same margin at the crossing (77.3 deg) whether the bleed is on, off or the sense gate moves to the pass side. The loop measurement folds each crossing's margin and holds tcltest cases for positive feedback at DC and for an inner right-half-plane pole.
     - phase_margin row; tcltest cases sign-1 and sign-2.
   * - B7
     - L1 and L2 margins at ss, 125 C, 2.5 V are thin and were not run under mismatch: 1.068 V on the load step and 1.295 V on the supply steps.
     - medium
     - None needed on the figures below.
     - ``signoff sim build/crossings/crossings.toml fullstep --corner ss_hot_low --at cload=0 --samples 30``: 1.0584 V to 1.3074 V. The same for linestep at 50 uA and 0 pF: 1.0883 V to 1.3061 V. Both inside the limits in every sample.
   * - B8
     - Headroom at ss_cold, 2.5 V, 10 mA: the fixed tail has 2 mV of saturation margin, and the feedforward's cascode XM10 is in triode with EAO 6 mV above its source.
     - low
     - None. The load-tracking tail carries the current at 10 mA, and the linestep rows at 10 mA stay between 1.155 V and 1.240 V in the review's runs.
     - amp_block at the crossings; linestep rows.
   * - B9
     - Quiescent current is 39 uA against the 50 uA row, and the ground current at 10 mA is 340 uA to 400 uA, of which the bleed takes about 200 uA.
     - low
     - Recorded. The README gives both.
     - quiescent row; iq bench over 30 samples.
   * - B10
     - The new capacitors add about 5,700 um² of MIM and the new resistors 1,850 um of minimum-width rhigh. DA, DB, RT and the bottom plates of the new capacitors had no wire load.
     - low
     - Wire loads added on DA, DB, RT and VOUT. The area goes to the drawing of the core.
     - Every row, on this revision.

7. Extraction of the drawn core
===============================

The core was drawn (layout/ldo_core.tcl) and every row of the macro is now measured with its extraction, capacitance only, and the schematic pass device and divider. The table below lists what the extraction and the wider mismatch runs that came with it showed, with the change made and the run that covers each on this revision. The design notes (sections 15 to 21) give the scratch runs behind each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - E1
     - The first drawn core's wire capacitance on XU, the under detector's diode node (48 fF), delayed the gate sink and tail boost: the full load step's lowest VOUT fell from 1.072 V (schematic with estimated wire loads) to 1.061 V at ff_hot and 200 pF, and to 1.0494 V in one of 30 mismatch samples, below the 1.05 V limit.
     - high
     - Layout: internal trunks end at their last bar, XU and XO take the trunks nearest the devices, the boost's PMOS row moved between the sinks and the replica pair, XU's units first in their rows. XU now carries 24 fF.
     - fullstep_low row (own): 1.074 V at ff_hot, 0 pF, with E7's change too. runs/mismatch.txt for the samples at the row's worst case.
   * - E2
     - VFB's 124 fF of wire against the divider's 46 kOhm put a pole near 24 MHz: the loop's margin fell from 60.9 deg to 56.6 deg at ss_cold, 10 mA, 200 pF.
     - medium
     - Layout: the transient boost is mirrored so that its VFB and VREF trunks face the amplifier's, and tracks run only between their outermost trunks. VFB now carries 113 fF.
     - phase_margin row: 58.4 deg.
   * - E3
     - With the rest rows judged over 30 samples at every corner, sample 20 at ss_cold, 50 uA, 3.6 V held VFB 7.36 mV below VREF, and the under detector carried 115.6 nA of gate sink and 129.9 nA of tail boost at rest against 50 nA.
     - high
     - Circuit: threshold device XM12 at 3.8 um in place of 4 um (about 1.24 times the copy at rest), gate sink XM15 at 9 um in place of 7 um to win back the load step (then 5 um with E7's change). A third 1 pF unit on DB was tried and removed: it lifted the late bench to 1.428 V.
     - rest_gate_sink, rest_tail_boost and rest_clamp rows (own), now over 30 samples at each of the three corners: at most 2.0 nA, 8.8 nA and 0.23 uA.
   * - E4
     - With the higher threshold, VOUT dips to 1.1636 V where the supply ramp stops at ff_hot, 50 uA, 200 pF, just outside the 3 % window, and start-up reads 10.5 us in place of at most 6.5 us.
     - low
     - None at first, as the row's limit is 20 us. With E7's change the case reads 3.76 us again.
     - startup_time row: 6.5 us at worst (ss_cold, 10 mA).
   * - E5
     - The crossings record's generated configuration left out the core's layout entry, so its crossing corners ran on the schematic core while its header named the extracted core.
     - medium
     - tcl/crossings.tcl copies the cell tables too; the record was run again.
     - runs/crossings.txt, run again; signoff sim then named only ldo_pass and ldo_divider as schematic.
   * - E6
     - The wide nets' current density is not checked by a tool.
     - low
     - None. The widths and the simulated currents are compared with the kit's 2 mA/um for Metal3 to Metal5 in the design notes (section 15); the pass device's current does not flow in the core.
     - Not run.
   * - E7
     - At the ss_hot_low crossing (ss, 125 C, 2.5 V) and 0 pF the full load step reached 1.0574 V, and 1.0501 V in one of 30 mismatch samples: XU's remaining 24 fF still cost about 9 mV there.
     - high
     - Circuit: the under detector's copy XM11 and threshold XM12 doubled, so the window is unchanged while a fast fall drives twice the excess into XU; the gate sink XM15 cut to 5 um and the tail boost XM14 to 6 um to hold their currents. The quiescent current rose from 39.3 uA to 42.9 uA (tt).
     - fullstep_low row; runs/crossings.txt; the 30-sample run at ss_hot_low (design notes, section 18); quiescent row.
   * - E8
     - The supply-step bench found no operating point at ss_cold_bcs, 10 mA, near dropout at 2.5 V.
     - medium
     - The supply-step deck keeps ngspice's transient fallback for its operating point; its vout_pre shows the settled VOUT.
     - runs/crossings.txt, linestep at ss_cold_bcs.
   * - E9
     - At the ss_cold_bcs crossing and 200 pF, the full load step's release peak reaches 1.3225 V in one of 30 mismatch samples (1.3016 V without mismatch), above the 1.32 V limit of the sg13_lv domain.
     - high
     - Open. Doubling the over detector's copy and threshold lowered the peak to 1.2601 V in a scratch run, but lost the loop at 2.3 V and ff_hot in the dc bench and raised the quiescent current to 46.3 uA; it was reverted (design notes, section 20).
     - runs/crossings.txt (make crossings), release peak over mismatch: 1.2702 V to 1.3225 V over 30 samples, sample 8 above 1.32 V.
   * - E10
     - The under detector's window at ss_cold has a thin margin against the amplifier's offset (VFB 1.7 mV below VREF on average, 2.7 mV one sigma, at ss_cold, 50 uA, 3.6 V): on another netlist's mismatch draws, one of 30 samples at ss_cold, 50 uA, 3.6 V had it on at rest with 564 nA of gate sink.
     - medium
     - Open, stated with figures. On this revision's draws the rest rows hold at every corner over 200 samples. The rest bench sweeps a current into each detector's excess node with the loop closed, and the current that turns it on is its distance from the threshold. At ss_cold, 50 uA and 3.6 V the under detector sits 1.37 uA from its threshold on average, 0.33 uA one sigma (about 4.2 sigma), and 0.35 uA in the worst of 200 samples; the over detector 0.83 uA, 0.17 uA one sigma, and 0.39 uA at worst. A wider window costs the load step's floor (design notes, sections 17 and 18), and the offset-free detector of section 27 was taken back.
     - rest_gate_sink, rest_tail_boost rows; runs/yield.txt (make yield).

8. The model and its agreement
==============================

The Verilog-A model (model/kusadaptldo.va) is fitted at each corner by the model bench from runs of the extracted core, the schematic pass device and the schematic divider, and its 1 mA to 5 mA load step is compared with the same step on the transistors with the extracted core. The model's undershoot agrees within 3.2 % at tt, 9.3 % at ss_cold and 4.7 % at ff_hot, against 20 % (signoff run, model bench). The table below lists what the model leaves out or takes from sizes, and what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Case
     - Severity
     - Fix or reason
     - Covered by
   * - M1
     - The transient boost's window and gains are not fitted. The extracted core has no device names, so its detector currents cannot be read in a block run without editing the netlist.
     - low
     - The model takes the window, clamp and gate sink from the boost_block bench at tt and the tail boosts from the output devices' sizes. In the 1 mA to 5 mA step the under detector's gate sink peaks at 0.85 uA and its tail boost at 0.46 uA at ff_hot (scratch run of the loadstep deck with ammeters added to the extracted netlist), so they do not set the row's undershoot. On the full-range step the model's lowest VOUT reads 1.0894 V at ff_hot and 0 pF (runs/load_profile.txt) against 1.074 V on the transistors (fullstep bench), 15 mV short.
     - model_undershoot row; runs/load_profile.txt against the fullstep_low row.
   * - M2
     - The supply feedforward is not modelled.
     - low
     - The model's records hold VIN fixed, and the supply rows run on the transistors only.
     - Not run on the model.
   * - M3
     - A slip in the sense mirror moves the pass-gate pole but hardly the load step: with the pull-up reference at half its units, the undershoot at ss_cold moved from 22.1 mV to 21.2 mV on the transistors, and the agreement stayed at 7.0 %.
     - medium
     - The model bench prints the fitted pass-gate pole at 10 mA, and an own row holds it at 25 MHz or more, ten times the main loop's crossing at 10 mA.
     - pg_pole_10m row (own): 31.2 MHz at ff_hot. The planted fault sense_mirror_halved reads 20.3 MHz to 24.7 MHz and is caught (signoff run).

9. Fast edges, the boost's own loop and the records
===================================================

A review of the drawn macro raised the cases below: edges faster than the own rows, the transient boost's offset findings, its stability while it acts, the budget, and three measurement and record items. The figures come from ``signoff run`` on the extracted core at this revision unless another run is named. Three changes of the transient boost were tried and taken back (design notes, section 27), so the circuit and layout are those of section 7. The table below lists each case with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Case
     - Severity
     - Fix or reason
     - Covered by
   * - T1
     - Start-up from a 1.5 us supply ramp, 50 uA and 10 mA, 0 pF and 200 pF.
     - high
     - Open. The startup bench takes the ramp time (tramp). The peak reads 1.3438 V at ss_cold, 200 pF and 50 uA, and the ring-down to 1 % takes 8.17 us at ss_cold, 0 pF and 50 uA. VOUT is within 3 % in 5.76 us or less. At 10 mA the peak stays at 1.2005 V. Three attempts are recorded in the design notes, section 27.
     - startup_fast_peak and startup_fast_ring (pending), startup_fast_time (met).
   * - T2
     - Full-range load step with 300 ns edges, 0 pF and 200 pF.
     - high
     - Open. The fullstep bench takes the edge time (tedge). VOUT reads 0.9958 V to 1.3817 V at ff_hot and 0 pF. It rings down to 1 % within 1.985 us of each edge. The best attempt held every corner but ff_hot and 0 pF on the schematic and lost it again on the extraction.
     - fastedge_high and fastedge_low (pending), fastedge_ring (met).
   * - T3
     - Open finding E9, the release peak at the ss_cold_bcs crossing with 200 pF.
     - medium
     - Open, stated with its figures. The circuit is that of the finding, and the crossings record runs the case with 30 samples (``make crossings``).
     - runs/crossings.txt; signoff/pending, release_peak_crossing.
   * - T4
     - Open finding E10, the under detector's window against the amplifier's offset.
     - medium
     - Open, stated with its figures. The yield record runs the rest bench over 200 samples at each corner at its worst supply and load, with each detector's distance from its threshold. The offset-free slope detector of attempt 1 failed the 1 us rows.
     - runs/yield.txt (``make yield``); signoff/pending, under_window_margin.
   * - T5
     - The quiescent current must not rise above 42.9 uA at tt, nor the ground current at 10 mA.
     - medium
     - Met. The circuit is unchanged, 42.91 uA at tt (iq bench). Attempt 2 raised it to 43.89 uA and was taken back for that reason among others.
     - quiescent row; rest bench, ground_ua.
   * - T6
     - The loadstep bench's undershoot and settling were ngspice lines of its deck.
     - low
     - The deck writes VOUT to a raw file, and tcl/loadstep.tcl measures both figures, with tcltest cases in tests/loadstep.test (a known step, a band left twice in both orders, a VOUT still outside at the end, one that never leaves, and truncated, missing and short files, which fail). The figures equal the deck's to the printed digits at the three corners.
     - undershoot and settling rows; tclsh tests/all.tcl.
   * - T7
     - No figure gave the output noise.
     - low
     - The noise bench runs .noise at 1 mA and 10 mA with 200 pF. rhigh and rppd make their 4kT/R noise (tests/cases/resistor_noise.sp). At tt, without the noise of the reference and of its 20 kOhm source resistance, the noise is 216.2 nV/rtHz at 1 kHz, 63.4 nV/rtHz at 100 kHz and 27.69 uV rms from 10 Hz to 100 kHz at 1 mA (design notes, section 26).
     - runs/noise.txt (``make noise``).
   * - T8
     - The record scripts carried a TOML reader of their own.
     - low
     - The crossing configuration includes the macro's, and the scripts read the verdicts and figures that ``signoff sim`` prints. tcl/toml.tcl is gone.
     - make crossings, make mismatch, make yield.
   * - P4
     - A detector that carries nothing at rest is invisible to the loop bench, yet its gain acts in the loop while it is on.
     - high
     - Open. The loop bench holds either detector 3 uA past its threshold through a current into its excess node and breaks the loop at PG. With the over detector held, the margin reads -176.2 deg at ff_hot, 200 pF and 50 uA. With the under detector held, it reads 2.19 deg at tt, 200 pF and 50 uA. At 10 mA both read 45.68 deg or more. The window detector's outputs were sized on 1 us steps and no held-on run. The fastedge and startup benches print the ring-down, which the P4 rows name.
     - held_over_margin and held_under_margin (pending); fastedge_ring (met); startup_fast_ring (pending).

10. Review of the fast-edge change
==================================

Attempt 3 of the design notes, section 27, was read for faults before its rows were run at every corner, by one reviewer with no part in the design, who had the specification, the review and the changed netlists only. The reviewer ran the boost block alone in ngspice with the kit's models, at tt and at ss and ff at -40 C and 125 C, with 200 mismatch samples at each. The whole macro was not run for the review. The table below lists the findings, and the last column says what became of each once the change was taken back.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Case
     - Severity
     - Finding
     - Now
   * - R1
     - The under detector fires on a supply rise while VOUT is in regulation.
     - high
     - The 2 pF from VOUT into DB charges through DB's diode as VIN rises, and the two copies take that slew into XU. The threshold is about 0.4 V/us, and 1 V/us gives 28 uA to 33 uA of PG sink with VFB at VREF. That turns the pass device on while PG must follow VIN up, which is T1's direction. The change had doubled it.
     - The capacitors and the 5 x sink of section 7 remain, so the case stands at half the current. It is one cause of T1 (pending), and the direction in the design notes, section 27, keeps the slew out of the supply path.
   * - R2
     - E10 at ff and -40 C, within the specification's ranges.
     - high
     - The detector's own threshold spread is 2.2 mV to 2.6 mV at one sigma, which E10 left out. At -12 mV of loop offset, 42 of 200 samples sink more than 1 uA from PG at rest.
     - Open as E10. The yield record covers tt, ss_cold and ff_hot, and ff at -40 C is not one of the signed-off corners. That crossing is not run.
   * - R3
     - The new outputs carried current at rest at ff_hot.
     - medium
     - XO rests near 0.14 V at ff and 125 C, so the 200 x clamp and the 80 x pull-up leaked 70 nA to 107 nA.
     - The signoff run of attempt 3 confirmed it (rest_gate_pullup 98 nA). Taken back with the change. The rest rows of section 7 are met.
   * - R4
     - A limit cycle between the detectors through PG and EAO at 50 uA and 0 pF.
     - medium
     - The over path feeds PG at about 20 times the follower's transconductance after 100 ns to 300 ns, a delayed relay with a dead zone.
     - Seen on the schematic in attempt 2, and the held-on rows (P4) are open.
   * - R5
     - T2 and T3 not shown closed.
     - medium
     - The over side has no capacitive path from VOUT, and XO still carries the clamp's gate.
     - Open (fastedge rows and E9 pending).
   * - R6
     - The quiescent current.
     - low
     - The new paths carry under 1 nA at tt, and nothing was saved.
     - The circuit is unchanged, 42.91 uA.
   * - R7
     - XU and XP have no resistive return when the bias arrives late.
     - low
     - Coupled charge lingers on XU and XP.
     - XP is gone with the change. The late rows are met.

11. Divider trim
================

The trim changes the divider, adds a register on the readout domain's supply and four pins, and adds the register's flow. Two cases of the plan's review and the findings of one reviewer with no part in the trim, who had the specification, the architecture and the changed files only, are listed below. The reviewer read the netlists and scripts, ran the divider alone at seven resistor and transistor corner pairs and the routed logic alone in ngspice and Icarus, and did not run the macro. The table below gives each case and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Case
     - Severity
     - Fix or reason
     - Covered by
   * - P3
     - Shorting one 50 kOhm unit is a 0.83 % step, an sg13_hv switch in series at a 0.34 V tap has about 0.86 V of gate drive at ss and -40 C, the register's code is unknown until RST_N acts, and a pin driven high while VOUT is down feeds VOUT.
     - medium
     - Each code grounds one tap through an sg13_hv NMOS (20/0.45 um, 160 Ohm to 410 Ohm on), so every switch sees the full 1.2 V of gate drive. The 15 segments are graded from 11.3 kOhm to 25.3 kOhm so that each step is 0.23 % of VOUT. With every switch off VOUT sits 1.84 % below the reset code. RST_N resets to code 8, the port table asks for it low from power-up and for a write after every power-up, and the benches drive the pins from cells powered by VOUT.
     - trim_step (0.235 % at worst), trim_monotonic, trim_range_low and trim_range_high at three corners (trim_steps bench); trim_startup_peak, the late-reset rows and trim_top_start_peak; runs/trim.txt.
   * - P5
     - The register's 572 transistors in every bench would multiply CI's time.
     - medium
     - The register runs on its own cells only in the function, trim_startup and trim benches. The other benches hold the 15 switch-driver cells with inputs tied to code 8. The trim search writes the predicted code and its neighbours only, one run each from the reset code. CI took 10.7 minutes before the trim and 27.3 minutes after it on a clean clone (.ci/run, 8 cores, exit 0 on commit 0b939b7).
     - .ci/run.
   * - R1
     - The late-reset rows claimed a start-up at the highest code, but the register's cells power up at code 8 in ngspice, and code 15 was written only after VOUT had settled.
     - medium
     - The startup_code bench holds the divider at code 15 from power-up through the switch-driver cells, under Gear-2, at 50 uA and 10 mA, 0 pF and 200 pF. The late-reset rows now say what they run.
     - trim_top_start_peak (1.2194 V at worst) and trim_top_start_time.
   * - R2
     - tcl/trim.tcl, which picks the code and the worst steps, had no tcltest cases, and it read nan from ngspice as a number.
     - medium
     - tests/trim.test holds a ramp of known step, a falling step, unequal values in both orders, a tie, and missing, repeated, nan, inf and garbled lines, which must fail. Values that are not finite are refused.
     - tclsh tests/all.tcl.
   * - R3
     - The flow's constraints launch SDI and LOAD within 40 ns of a rising SCK edge, while every testbench changes them on the falling edge, 50 ns after the rise.
     - low
     - Not changed. Both leave more than 45 ns of setup at 10 MHz. The port timing of the datasheet, section 10, gives the flow's window, which a readout domain that launches on the rising edge meets.
     - trim_slack (flow constraints); trim_logic and the function bench (falling-edge launch).
   * - R4
     - The switch lines, the taps and the serial pins had no estimated wire loads.
     - low
     - Open. 20 fF on each switch line and 2 fF on each tap were added, and then taken out again: with them, the serial write of the function bench at ss_cold stops ngspice with 'timestep too small' (design notes, sections 32 and 33). The lines' capacitance is left to the drawn macro's extraction. The serial pins are loaded by the pin cells of the benches.
     - Not covered; trim_switch_line_loads in signoff/pending.

12. Drawing the whole macro
===========================

The whole macro is to be drawn leaf by leaf. The sense ratio had to be settled before the pass array is drawn, and the case below gives that decision. Findings P2, T9 and T10 stand open in signoff/pending until the pass array, the straps and the compact core are drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Case
     - Severity
     - Fix or reason
     - Covered by
   * - P1
     - A sense finger drawn inside the pass array matches its neighbours only at their finger width. With 10 um pass fingers that is 1:200, which would raise the quiescent current to about 49 uA and the ground current at 10 mA to about 1.6 mA.
     - high
     - The pass device is now 1000 fingers of 2 um, the sense device's own width, so 1:1000 and every copy's current are kept. It is written as the five rows of 200 fingers that are to be drawn, because the kit's model gives one device of 1000 fingers a drain transcapacitance twenty times that of five devices of 200. The model bench now reads the pass device's gate-to-VOUT capacitance from the gate current with the drain driven (design notes, section 34).
     - Every row, in the signoff run named in the datasheet (section 5 there).
