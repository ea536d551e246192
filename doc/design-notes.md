# kusadaptldo design notes

Each design failure met on the way is kept here with its cause and its fix. Sections 1 to 4 come from scratch runs of the top level with the kit's models, made before the project's benches existed. The later sections name the bench that showed them.

## 1. Start-up overshoot to 1.41 V at ff_hot and 50 uA

The first cut had a 6 uA fixed tail and a 9.6 pF Miller capacitor. On a 10 us ramp to 3.3 V at ff_hot with a 24 kOhm load and 200 pF, VOUT followed VIN out of dropout and then overshot to 1.41 V. Once the loop closes, EAO must rise with VIN at 0.33 V/us, so the amplifier must push about 3.3 uA through Cc. After dropout EAO starts from its floor, and the pair needed most of its tail to catch up, so PG lagged and the pass device stayed over-driven for about a microsecond.

The fix is a supply-ramp feedforward in the amplifier. A 1 pF MIM capacitor from VIN drives an NMOS diode, and two mirrors with a gain of ten source its current into EAO. A rising VIN therefore delivers about Cc x dVIN/dt into EAO, which is what EAO needs to follow VIN. The path carries no current at DC, so it adds no offset and no small-signal term. Before the loop closes it also holds PG up, so VOUT rises at about 0.2 V/us at light load. The startup bench put VOUT inside the 3 % window 5.5 us to 12.9 us after the ramp started, well inside the 20 us limit. This one-way path was later replaced by the two-way supply feedforward of section 9, because it had no DC restore and did nothing for a supply fall.

## 2. Gain shelf at 10 mA with a 10 kOhm nulling resistor

With Rz = 10 kOhm placed for the 50 uA output pole, the loop gain at 10 mA flattened above the zero at about β·gm1·Rz = 1.8 (+5 dB), because the load-tracking tail raises gm1 with load. At ss_cold, 10 mA and 200 pF the gain crossed 0 dB a second time near 35 MHz with no phase margin left. Rz was cut to 1.5 kOhm (and later to 250 Ohm, section 6), and the fixed tail was cut to one IBIAS unit (2 uA), so the 50 uA unity-gain frequency fell to about 360 kHz, well below the 1.2 MHz output pole at 200 pF. The light-load phase margin then rests on that separation rather than on the zero.

## 3. Comparator slew boost oscillated during the ramp

Before the feedforward, a slew boost was tried. A copy of the VFB-side mirror current was compared with 5/8 of the tail, and the excess was mirrored into EAO with a gain of 32. It cut the ff_hot peak to 1.29 V, but VOUT then swung between 1.11 V and 1.27 V during the ramp. Above its threshold the boost multiplied the amplifier's transconductance about 17 times, so the boosted loop crossed 0 dB far above the 1.2 MHz output pole at 50 uA and oscillated until the ramp ended. A boost gain small enough to keep that loop stable (about 4) left an 86 mV error at ff_hot. The boost was dropped for the feedforward of section 1.

## 4. Operating point lost at ss_cold

At ss_cold an ideal current sink on VOUT pulled VOUT to -7 V while ngspice stepped the sources for the operating point, and the solver settled there with the pass device off. With the sink fixed, the search still failed at 3.3 V and 1 mA with a singular matrix at NBIAS, a net that reaches only gates and the filter resistor. The loop and psrr benches now use a load sink that loses compliance below about 0.1 V, and the simulator options add 1 TOhm from every node to ground (rshunt). With both, the operating point converges at every corner, supply from 2.5 V to 3.6 V and load from 50 uA to 10 mA. The dc, loadstep and iq benches start from 50 uA, where the plain sink converges, and switch off ngspice's transient fallback so that a lost operating point stops the run.

## 5. Start-up overshoot to 1.41 V at ff_hot and 10 mA

Raising the load-tracking tail from 2.5 to 3.5 sense currents brought a 1.41 V peak back at ff_hot with a 120 Ohm load (startup bench). In dropout the pass device is in triode while the sense PMOS, with its drain at a diode, stays saturated and copies far more than 1/1000 of the pass current. The tail then took over 100 uA at VIN = 1.6 V, the input pair went into triode and EAO could not rise. A PMOS cascode with its gate at NBIAS now sits under the sense PMOS. While VIN is below about 2 V it leaves the sense device too little voltage to carry more than a few microamps, and above 2.5 V it only holds the sense drain near 1.3 V. The peak is 1.1998 V at every corner since.

## 6. Inner-loop margin of 37 deg at 10 mA and 200 pF

The PG break of the loop bench gave 36.6 deg at 10 mA and 40.1 deg at 5 mA with 200 pF at tt, crossing near 25 MHz. The inner loop crosses where gm of the pass device equals the output capacitance's admittance, and the pass-gate pole of the follower sat just above it. More follower current helped at 200 pF but cost margin at 0 pF, where the same loop crosses at up to 250 MHz on parasitic poles. The lever that helped everywhere was Rz. Rz and the capacitance at EAO add a pole in the path from VOUT back to EAO, and at 1.5 kOhm that pole fell near the 0 pF crossing. The fix is Rz = 250 Ohm, a 2 mm pass device in place of 2.8 mm (less gate capacitance, still 10 mA at VSG 1.10 V at ss_cold), two sense currents into the pull-up reference, and a 1 uA minimum leg in place of 2 uA, since more follower current at 50 uA also costs margin at 0 pF. The worst margin over both breaks, every load and capacitance and every corner was then 54.6 deg (ss_cold, 50 uA, 0 pF, PG break). The minimum leg went back up to 3 uA for the full load step (section 12), and with the transient boost in place the worst margin is now 60.8 deg (ff_hot, 50 uA, 200 pF, PG break).

## 7. Junction areas

The kit computes source and drain areas and perimeters when the netlist passes none. This was checked on the top level at tt by printing the device parameters: the pass device gets AS = 383 um² and AD = 380 um², and the amplifier's input device AS = 5.3 um², so no zero is passed down to the models.

## 8. Stronger feedforward slowed start-up

Raising the feedforward gain from 10 to 12, so that it alone would cover Cc x 0.33 V/us at the wcs capacitor corner, lengthened start-up at ss_cold and 50 uA from 12.9 us to 16.0 us (startup bench). Before the loop closes the feedforward pushes EAO up against the amplifier's 2 uA tail, which holds the pass device near its threshold during the ramp, and VOUT then climbs at only Itail/Cc, about 0.19 V/us, once the ramp ends. The gain stayed at 10, and the feedforward supplied 3.05 uA at ss_cold with the tail supplying the rest. The supply feedforward of section 9 now covers the ramp, and the ramp_feedforward row reads 3.14 uA at ff_hot and 3.85 uA at ss_cold.

## 9. Supply steps at light load

The first circuit let VOUT reach 1.89 V on a 1 V/us supply rise and fall to 0.26 V on a fall at 50 uA (ss_cold, 0 pF, case L1 of the design review, section 5). The one-way ramp feedforward acted on rises only, and its input node, which could only sink, was driven below ground by a fall, so the next rise got nothing. The replacement senses VIN on a 5 pF MIM capacitor whose far node is held by a class-AB pair: a PMOS diode carries the rise current and a PMOS follower, biased from a replica, carries the fall current. Both run at 1 uA at rest, so the node is restored at DC and the sensor answers in both directions.

The first cut used a 1 pF capacitor, a gain of 10 and 30 nA at rest, and still reached 1.389 V and 1.04 V in the linestep bench. The sense node must swing about nVt x ln(peak/rest) before the current flows, and with 30 nA at rest that lag took most of the edge. Ten times the rest current cut the lag but, through gain-10 mirrors, left 7 mV to 18 mV of offset at VOUT, so the capacitor grew to 5 pF, the gain fell to 2 and the rest current rose to 1 uA. The sink into EAO then moved with VIN, because its drain followed EAO up and down with the supply, and a cascode (XM10) fixed it. A gain-2 copy of the fall current into PG, and separately a 1 uA fixed PG sink, lost the operating point at ss_cold, because either can outrun the 3 uA pull-up at 50 uA and turn the follower off. A fall copy taken out of PG ran PG up to 2.99 V for the same reason. The fall current therefore goes into EAO only, and PG gets a half copy of the rise current alone. With the transient boost of section 12 the linestep rows read 1.285 V and 1.106 V at worst (ff_hot, 0 pF, 50 uA).

## 10. Load-tracking tail out of saturation at 2.5 V

At ss_cold and 10 mA the crossing run put the amplifier's tail node 10 mV below the saturation voltage of the load-tracking tail device, and 5 mV below at ss and 125 C (amp_block at the crossings). The device carried 37 uA at a VGS set for 10 uA in the sense diode. Every device of the sense mirror (the diode, the pull-up copy and the tail copy) was doubled in width at the same ratio, which lowers the VGS and with it the saturation voltage. The tail node now sits above the saturation voltage at every corner and crossing (runs/crossings.txt).

## 11. Full load step with the pass gate in weak inversion

The first circuit fell to 0.886 V on a 50 uA to 10 mA step and rose to 1.76 V on the release (fullstep bench, ff_hot). On the step, EAO and PG must fall about 0.7 V and 0.55 V, and the Miller capacitor ties EAO to VOUT, so PG moves about as far as VOUT does, and the 2 uA tail adds only 0.2 V/us. With 0 pF the worst of it comes in the first 20 ns, where the pass gate, driven by a follower at 3 uA, lags EAO with a time constant near 50 ns. On the release the pull-up and the tail follow the falling sense current down, and the last decade of pass current, from about 500 uA to 50 uA, needs 0.1 V of gate in a few tens of nanoseconds.

Four paths were tried before the one kept, in scratch runs of the fullstep deck with the kit's corner models unless a bench is named. A low-pass hold on the pull-up reference (1 MOhm, 2 pF) brought the peak to 1.51 V (ff_hot, 0 pF) but delayed the pull-up at power-up, and later drove the start-up peak to 1.324 V at ss_cold (startup bench), so it was removed. A hold on the amplifier's tail helped the release and made the step worse (0.86 V at ff_hot, 200 pF). A class-AB VOUT sensor on a 2 pF capacitor, feeding the tail, EAO and PG, reached only about 10 uA after VOUT had moved 100 mV, for the lag of section 9, and gave 1.43 V (ff_hot, 0 pF). A replica of the error pair as a window detector, first built with a 10 um by 2 um pair, was in moderate inversion and sank only 1 uA from PG at 80 mV below target (ff_hot, 200 pF).

## 12. Window detector: ringing, late bias and mismatch

The window detector that was kept has a pair of W/L 40 in weak inversion and outputs into the amplifier's tail, a clamp on VOUT and a sink on PG. With up to 64 uA of gate sink and 64 uA of tail boost it rang at 200 pF between its two sides, from 1.56 V to 0.80 V (scratch run of the fullstep deck, tt). Outputs straight into EAO rang the same way and were dropped, the gate sink was cut to about 30 uA, and a 1 pF capacitor across the pass device damps what is left. A 2 pF capacitor from VOUT to the under side's diode node starts that side on a fast fall.

With IBIAS held off for 30 us, the replica's diode nodes, charged during the supply ramp, floated near threshold with no tail current to settle them, and their copies leaked about 60 nA into the under side. The gate sink then held the pass device on and VOUT rose to 1.88 V at tt and 2.30 V at ff_hot (late bench, 50 uA). A 1 MOhm resistor across each diode returns the node to VIN. Over 30 mismatch samples the over side was left partly on in some, and the quiescent current spread from 37 uA to 59 uA (iq bench, tt). A 2 MOhm resistor from the over side's node to ground soaks up such an excess.

At the ff_hot_wcs crossing the window then closed to about 4 mV, and over 30 samples the clamp carried up to 12.4 uA at rest (boost_block at the crossing, 30 samples). The 1 MOhm keepers take VSG/R from each diode, so the copy at rest follows the diode's VSG and the resistor corner while the threshold does not. Dropping the keepers and the 2 pF capacitor, with a 2 MOhm pull-down on the under side as well, did not work: the late bench went back to 1.35 V, because the diode must charge the 2 pF capacitor while VIN ramps with no bias, and the step fell to 1.009 V at ff_hot and 200 pF without the capacitor. The threshold was raised instead, from 1.1 to 1.2 times the copy at rest at tt. The clamp then carries at most 0.52 uA at rest over 30 samples at ff_hot_wcs, and the quiescent current spreads from 37.2 uA to 40.0 uA at tt and from 39.0 uA to 41.4 uA at ff_hot over 30 samples (iq bench). The boost_clamp_rest and boost_tail_rest rows hold the detectors off at rest over 30 samples at every corner.

Two cheaper changes each gained about 20 mV in scratch runs. A bleed on VOUT of twenty sense currents, held for 1.6 us by a resistor into the gate of its device, lowers the release peak, and a 3 uA minimum leg in place of 1 uA speeds the pass gate at 50 uA and raises the lowest VOUT of the step. The fullstep rows then read 1.290 V and 1.072 V at worst on the schematic (ff_hot, 0 pF); sections 16 and 17 give them with the extracted core, and the crossings and mismatch samples are in runs/crossings.txt and runs/mismatch.txt. The cost is quiescent current, 38.96 uA at tt in place of 14.6 uA (iq bench), and a bleed of 200 uA at 10 mA.

With the threshold at 1.2 times the copy at rest, the detectors were also checked in closed loop over 30 samples at every corner, 50 uA and 10 mA, 2.5 V and 3.6 V: the pass-gate sink carries at most 5.9 nA and the tail boosts at most 11.6 nA at rest (rest bench), and the loop keeps at least 60.4 deg at every load and capacitance over the same samples.

## 13. PSRR at 1 MHz

The stretch row read 4.9 dB at ss_cold on the first circuit. With the supply feedforward it read 7.6 dB, and with the transient boost it read 7.28 dB at ff_hot, 8.37 dB at tt and 8.66 dB at ss_cold on the schematic (psrr bench). With the extracted core it reads 7.27 dB at ff_hot (signoff run). The psrr bench is a small-signal run, in which the boost's detectors stay inside their window, so the small change from 7.6 dB comes from the parts that act in small signal: the larger minimum pull-up, the held bleed and the capacitor across the pass device. Which of them moved it was not run separately. The row stays unmet.

## 14. VOUT below ground when VREF arrives late

With the transient boost in place, VREF arriving 30 us after the supply pulled an unloaded VOUT to -0.50 V at ss_cold, -0.37 V at tt and -0.16 V at ff_hot, at 50 uA and 0 pF (scratch runs of the late deck with a minimum measurement). The first circuit dipped to -46 mV in the same case. As VREF rises, the under detector sees VFB far below VREF, its tail boost pulls EAO down and DB falls by several hundred millivolts, and Cc and XC1 carry both falls into VOUT, which the pass device cannot hold up because it only sources. Without the tail boost the dip was still -0.20 V. An NMOS from VIN to VOUT with its gate at NBIAS now copies the NBIAS diode at VOUT = 0 and sources more below that. At 40 um wide it keeps VOUT above ground in every case of the late bench, and the late_low row holds it at -0.1 V or above. It is off at 1.2 V, where its gate sits below its source.

## 15. Drawing the core

The core is drawn by layout/ldo_core.tcl in batch Magic from the kit's generators, one cell per block, the blocks side by side on one baseline. Each block's nets run on vertical Metal4 trunks left of its devices, and Metal3 bars reach each device from its trunk. The port trunks rise into a channel of horizontal Metal5 tracks, one per net, where the core's ports are labelled. The wide nets are VIN and VSS on 6 um Metal5 tracks, VOUT on 4 um and PG on 3 um, with 1.5 um Metal4 trunks for VIN, VSS and VOUT in each block; other nets use 0.6 um trunks and 1 um tracks. The kit's technology LEF for its standard cells gives Metal3 to Metal5 0.103 Ohm per square and 2 mA/um of average DC current. The pass device's 10 mA does not flow in the core: the pass device stays schematic, and its array ties to VIN and VOUT on its own metal. The core itself draws at most 414 uA from VIN at 10 mA, over the corners, both supply ends and 30 samples (signoff run, rest bench), and VOUT carries the held bleed of about 200 uA and the clamp, sized for about 1 mA for tens of nanoseconds. A 6 um VIN track over the core's 520 um is 8.9 Ohm end to end, so the core's own current drops at most about 3.7 mV along it; at 2 mA/um it could carry 12 mA, the pass device's current included, should the array tap it. VOUT's 4 um track is 13.4 Ohm end to end, so the bleed drops at most 2.7 mV along it at 10 mA and the clamp's pulse about 13 mV after a load release; the divider senses VOUT at the top level, not along this track. PG carries only the pass gate's charging current, and its 3 um leave room for the array to tap it. Current density was not checked by a tool; the figures here are from the widths and the simulated currents.

The MIM units take about 11,700 um² of the core's 84,717 um² (nine 26.5 um units of Cc, four 28.85 um units of the feedforward's sense capacitor, two 26.1 um units on DB and one 26 um unit across the pass device). Each block keeps its capacitors in its own column, beside the devices that they load, so that Cc's plates tie straight to Rz and VOUT and DB's plates to the boost's diode. The rest of the area is the blocks' columns, which are not compacted, and the channel of tracks above them.

These failures were met on the way, in runs of signoff's DRC and LVS on the ldo_core configuration.

- The kit's via procedures expect `box width` in Magic's internal units, and under the script's `snap internal` with boxes set in microns they read microns and drew cuts of the wrong size. The script paints its own cuts and enclosures (proc via).
- A TopVia1 drawn at the Via4 size failed its size rule. TopMetal1 ties (proc tie6) draw a 0.9 um TopVia1 inside 1.2 um of Metal5 and a 1.8 um TopMetal1 bar.
- Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so LVS saw no resistor. layout/resistor_layers.py adds both to the GDS after Magic, nSD 0.18 um around body and heads, EXTBlock closed over the gaps between legs.
- The rhigh serpentine's extracted length includes about 0.48 um per bend, so ten 37 um legs extracted about 4.8 um longer than the schematic's 370 um. The legs are 36.53 um. The generator also leaves a 0.13 um gap before the end head, which the script bridges with poly.
- Short Metal3 landings under the lifted sources failed the Metal3 area rule; they get a 0.4 um pad. Short Metal2 strips failed the Metal2 area rule; they are extended.

## 16. What the extraction moved

The first drawn core, simulated with the schematic pass device and divider, moved two figures. The loop's margin fell from 60.9 deg (schematic with estimated wire loads, revision d1545a3) to 56.6 deg at ss_cold, 10 mA, 200 pF, VFB break, and the lowest VOUT of the full load step from 1.072 V to 1.061 V at ff_hot and 200 pF (signoff sim, loop and fullstep benches). Over 30 mismatch samples at that case the step reached 1.0494 V in sample 14, below the 1.05 V limit (make mismatch on the first drawn core).

Scratch runs of the fullstep deck at ff_hot and 200 pF with the extracted capacitors deleted net by net found the cause. With none, the step reached 1.0839 V; without the boost's internal nets, 1.0813 V; without XU alone, 1.0787 V. XU, the under detector's diode node, carried 48 fF of wire against a diode of 1 um by 0.5 um, which must charge it to threshold before the gate sink and tail boost conduct. The same runs of the loop deck gave 62.9 deg with no extracted capacitors and 62.5 deg without those on VFB alone: VFB's 124 fF of wire makes a pole near 24 MHz with the divider's 46 kOhm, about 4.5 deg at the 2 MHz crossing.

The layout was changed, not the circuit. Internal trunks now end at their last bar instead of the block's top. In the boost, XU and XO take the trunks nearest the devices, the PMOS row stands between the sinks and the replica pair, and XU's units come first in their rows, so that XU's bars are the shortest. The boost block is mirrored so that its VFB, VREF, TAIL and NBIAS trunks face the amplifier's, and every track but VIN, VSS and VOUT runs only between its outermost trunks. XU fell to 24 fF and VFB to 113 fF. The margin then read 58.4 deg and the step's lowest VOUT 1.0675 V at ff_hot and 0 pF and 1.0715 V at 200 pF (signoff sim, loop and fullstep benches, before the changes of sections 17 and 18).

## 17. Under detector on at rest over mismatch at ss_cold

Once the rest rows were judged over 30 samples at each of the three corners with the extracted core, sample 20 at ss_cold, 50 uA and 3.6 V carried 115.6 nA of gate sink and 129.9 nA of tail boost against the 50 nA limits (signoff run, rest bench). The loop held VFB 7.36 mV below VREF, from the amplifier's offset, and XU stood at 0.64 V. Over the 30 samples VFB - VREF spread from -7.4 mV to +4.6 mV at that case. The window is narrowest at -40 C, where the replica pair's slope is steepest, and the copy and threshold mirrors' own mismatch narrows it further.

Three changes were tried in scratch runs of the rest and fullstep decks on the extracted core. A shorter threshold device XM12, 3.6 um in place of 4 um, cleared sample 20 (XU at 0.14 V) but cost 12 mV on the full load step at ff_hot and 200 pF (1.0715 V to 1.0596 V). At 3.8 um it cleared sample 20 (XU at 0.20 V) for 5.5 mV (1.0659 V). A third 1 pF unit on DB won the step back (1.0703 V), but the late bench then read 1.428 V at ff_hot with IBIAS 30 us late, since the diode must charge the larger capacitor while VIN ramps with no bias (signoff run, late bench), and it was removed. Kept: XM12 at 3.8 um, a threshold about 1.24 times the copy at rest, and the gate sink XM15 widened from 7 um to 9 um, about 26 uA at 90 mV under, which brings the step at 200 pF back to 1.0712 V. The rest rows then read at most 3.9 nA of gate sink, 11.7 nA of tail boost and 0.27 uA of clamp over 30 samples at every corner (signoff run, rest bench); section 18 gives them on this revision.

The higher threshold showed in one start-up case. At ff_hot, 50 uA and 200 pF, VOUT dips to 1.1636 V at 10.44 us, where the supply ramp stops, 0.4 mV below the 3 % window, so startup_time reads 10.5 us where the other cases read 3.7 us to 6.5 us (signoff run, startup bench; the dip from a scratch run of the same deck with a minimum measurement, made with XM12 at 3.8 um before XM15 was widened). Before XM12 was shortened, every case read 6.5 us or less, and with the changes of section 18 the case reads 3.76 us again (signoff run, startup bench).

## 18. Full load step at ss, 125 C and 2.5 V over mismatch

With the changes of section 17, the corner crossings put the full load step's lowest VOUT at 1.0574 V at ss_hot_low (ss, 125 C, 2.5 V) and 0 pF (make crossings), and 30 mismatch samples there reached 1.0501 V (`signoff sim build/crossings/crossings.toml fullstep --corner ss_hot_low --at cload=0 --samples 30`), 0.1 mV inside the limit. Scratch runs of the same deck with the extracted capacitors deleted gave 1.0720 V with none and 1.0668 V without XU's 24 fF alone: the under detector still lost most of its time charging XU to threshold.

The charge comes from the copy XM11, less the threshold XM12. Both were doubled, XM11 to two 8 um units and XM12 to 16 um at 3.8 um, so that the ratio at rest, and with it the window, stays as it was while a fast VOUT fall drives twice the excess current into XU. The outputs scale with that excess, so the gate sink XM15 and the tail boost XM14 were cut to hold their currents near where they were. Scratch runs of the fullstep deck on the extracted core, at ss_hot_low and 0 pF, ff_hot and 200 pF, and ff_hot and 0 pF:

| Change                                      | ss_hot_low, 0 pF | ff_hot, 200 pF | ff_hot, 0 pF |
|---------------------------------------------|------------------|----------------|--------------|
| section 17 (XM15 9 um, XM14 12 um)          | 1.0574 V         | 1.0712 V       | 1.0663 V     |
| copy and threshold doubled                  | 1.0655 V         | 1.0775 V       | 1.0740 V     |
| and XM15 at 5 um                            | 1.0634 V         | 1.0804 V       | 1.0715 V     |
| and XM14 at 6 um (kept)                     | 1.0670 V         | 1.0806 V       | 1.0741 V     |
| and no tail boost                           | 1.0267 V         | 1.0551 V       | 1.0574 V     |

The cost is quiescent current: the doubled copy and threshold carry about 3.6 uA more at rest, and the quiescent row reads 42.9 uA at tt in place of 39.3 uA (signoff run, iq bench), against 50 uA. The step's lowest VOUT now reads 1.074 V at ff_hot and 0 pF (signoff run, fullstep bench) and 1.0663 V at ss_hot_low and 0 pF, where 30 mismatch samples stay between 1.0591 V and 1.0708 V (the same signoff sim command as above). runs/crossings.txt gives the other crossings. The rest rows read at most 2.0 nA of gate sink, 8.8 nA of tail boost and 0.23 uA of clamp over 30 samples at every corner (signoff run, rest bench).

## 19. Operating point lost at ss_cold with bcs passives

The crossings run on the extracted core found no operating point for the supply-step bench at ss_cold_bcs and 10 mA, at both 0 pF and 200 pF: gmin and source stepping failed at 2.5 V near dropout (make crossings). The decks set optran with a zero step, which leaves ngspice's transient fallback out. The supply-step deck now sets a 100 ns step: when the stepping fails, ngspice holds the sources for 10 us and starts from where the circuit has settled, and the deck's vout_pre shows the settled VOUT. In a scratch run at that corner, 10 mA and 0 pF, made before the changes of section 18, vout_pre read 1.1953 V and the steps stayed between 1.162 V and 1.232 V.

## 20. Release peak at ss_cold with bcs passives over mismatch (open)

At the ss_cold_bcs crossing and 200 pF, the full load step's highest VOUT reads 1.3016 V (make crossings), and over 30 mismatch samples it spreads from 1.2702 V to 1.3225 V, with sample 8 above the 1.32 V limit (`signoff sim build/crossings/crossings.toml fullstep --corner ss_cold_bcs --at cload=200p --samples 30`). The peak comes at 32.015 us, where the load's release edge ends and the pass device must leave the last decade of its current; the clamp's gate XO stood at 0.67 V (scratch run of sample 8's deck). The three signed-off corners are not affected: fullstep_high reads 1.289 V at worst.

One change was tried. Doubling the over detector's copy XM6 and threshold XM7, as section 18 did for the under side, brought sample 8 to 1.2601 V and the step's highest VOUT at ff_hot and 0 pF from 1.2887 V to 1.2628 V in scratch runs on the extracted core. In a signoff run of the rows with that change drawn, the stretch row vout_2v3 read 2.255 V at ff_hot and 2.3 V (the dc bench's operating point with the loop lost), the quiescent current rose to 46.3 uA, and sample 18 at ss_cold, 50 uA and 3.6 V had the under detector on at rest, with 564 nA of gate sink and 417 nA of tail boost (the extracted netlist's device count sets the mismatch draws, so the samples differ from those of this revision). The change was reverted, and the release peak at this crossing stays open.

The last point stands for this revision too: the under detector's window at ss_cold has a thin margin against the amplifier's offset, which at ss_cold, 50 uA and 3.6 V puts VFB 1.7 mV below VREF on average with a spread of 2.7 mV (one sigma, 30 samples of the run in section 17), and whether one of 30 samples lands outside it depends on the draws. On this revision's draws the rest rows hold at every corner (section 18).

## 21. Benches and records that the extraction broke

The rest bench read the boost's output currents by device name, and the extracted core has none, so its figures could not be taken. It now reads each output device through a replica of its size on the same gate net, in the bench, with its drain on a fixed source near the node that the real device drives (benches/rest.sp). Under mismatch each replica takes its own draw, so it reads a device of that size at the node's gate voltage rather than the real device; a detector on at rest raises the gate net, and every replica with it.

tcl/crossings.tcl wrote its generated configuration without the project's cell table, so its six crossing corners ran on the schematic core, while its header named the extracted core; signoff sim's closing line, which lists the schematic cells, showed it. The script now copies the cell table too, and runs/crossings.txt was run again, with only the pass device and the divider schematic.

## 22. The model's fit

The core's block runs hold PG at the pass device's VSG for each load and move VFB until the core's PG pin carries no current, so the follower sinks exactly the pull-up and EAO sits where the closed loop puts it. The first servo fed VFB through 1 GOhm into 1 F, as the block benches do. It left VFB 15 mV below the servo's output at tt (1.0983 V against 1.1137 V), so about 15 pA flowed out of VFB's node through that resistor, and the PG pin kept 227 nA. A 1e9 H inductor in place of the resistor holds the servo's level at DC and still opens it for AC, and the pin now carries 28 nA (model/core_fit.sp).

The first model would not find an operating point: the follower's level shift went with the square root of the tracked current, whose slope is infinite at zero current, and ngspice's Newton steps produced NaN from the first iteration. The root now takes the current plus 10 nA. With that, source stepping still met a singular PG node when both the pull-up and the follower were off in an early iterate, and 1 nS from PG to VIN removed it. The operating point still depended on the card: with the boost's values taken from the boost_block bench and the Miller capacitor at 9.6 pF, gmin and source stepping failed from a zero start at ss_cold, where they had passed before (make records). Smoothing the clip of the tracked current did not help. The model's decks now keep ngspice's transient fallback, which ramps the sources over 10 us, while the transistors' step keeps it out as the loadstep bench does (model/step.sp).

The pass device's gate capacitances first came out negative, because the VSG source's AC drive moves the gate down, so both the gate and the drain currents lag by the capacitances. The bench now reads them with that sign (tcl/model_bench.tcl).

The transient boost is not fitted. In a scratch run of the loadstep deck at ff_hot, with ammeters added on the drains of the extracted netlist's detector outputs, the under detector's gate sink peaked at 0.85 uA and its tail boost at 0.46 uA during the 1 mA to 5 mA step, and the over detector's clamp at 3.4 uA on the release. The follower sinks tens of microamperes there, so the model takes the window, the clamp and the gate sink from the boost_block bench at tt (runs/crossings.txt) and the tail boosts from the output devices' sizes.

The first fault for the model, the sense mirror's pull-up reference at half its units, moved the undershoot at ss_cold from 22.1 mV to 21.2 mV on the transistors and left the agreement at 7.0 % (signoff sim of the patched copy, model bench). The fit read the pull-up's tracking as 2.8 uA/mA in place of 5.5 uA/mA and the pass-gate pole at 10 mA, from the follower's transconductance measured at that load, as 24.0 MHz in place of 35.1 MHz. Read from the fitted line, as the row reads it, the fault gives 20.3 MHz to 24.7 MHz over the corners (signoff run). The fault's row is therefore the pole at 10 mA (pg_pole_10m), not the agreement.

The first bench fitted the model at the corner's own supply and then ran the agreement's step at 3.3 V, so at ss_cold a card fitted at 2.5 V was judged at 3.3 V and read 10.5 % (signoff run). The amplifier's output level, the mirror's headroom and the core's currents all move with VIN. The bench now fits at 3.3 V for the step, and again at the corner's own supply for the pass-gate pole row and the records. ss_cold now reads 9.3 %, and tt and ff_hot hardly move (3.2 % and 4.7 %, signoff sim of the model bench).

## 23. Three attempts at the 1 MHz supply rejection

The stretch row reads 8.33 dB at tt, 8.53 dB at ss_cold and 7.27 dB at ff_hot on the extracted core (signoff run, psrr bench), against 20 dB. Scratch runs of a copy of the psrr deck at tt on the schematic core (5 mA, 3.3 V, 200 pF, revision 8c89671, where the schematic reads 8.66 dB) show where the ripple gets through. In closed loop VOUT carries 0.369 of the supply ripple at 1 MHz. PG follows VIN at 1.017 and EAO at 1.024 of it, so the pass device's VSG still carries 19.6 mV/V, which its 33.9 mS of gm turns into output current. With VFB held at AC, VOUT carries 0.655, and the main loop's |1 + T| at 1 MHz is 1.77 (crossing at 1.65 MHz, loop bench at 5 mA), the ratio of the two. The Miller loop holds PG to VIN, so EAO must follow VIN and Cc must carry jωCc·VIN, and any shortfall of the feedforward's current into EAO shows at VOUT. The sensor runs at 1 uA on 5 pF, and its node reads 0.844 of the ripple at -30.6 deg, a pole near 1.7 MHz. A lag-free 10 pF current into EAO in place of the sensor gave 36.98 dB, 9 pF gave 26.5 dB and 11 pF 23.0 dB, so the row needs a feedforward whose gain is right within about 10 % at 1 MHz.

Three changes were tried.

| Attempt | Change | psrr_1meg | What it cost |
|---------|--------|-----------|--------------|
| 1 | 2 pF, then 10 pF, from VIN into EAO | 8.59 dB, 8.28 dB at tt | nothing gained: EAO already follows VIN, and the capacitor only loads it |
| 2 | sensor standing current raised from 1 uA | doubled 12.6 dB at tt; eight times 20.44 / 20.32 / 19.48 dB (tt / ss_cold / ff_hot) | quiescent current 46.5 uA doubled, 71.7 uA at eight times, against 50 uA |
| 3 | sensor bias that follows the load (below) | 21.10 / 20.58 / 20.42 dB on the extracted core | the model's agreement, its fit and one operating point |

Attempts 1 and 2 are scratch runs on the schematic at tt (iq bench for the current); a halved sense capacitor with a gain-4 mirror, a variant of attempt 2, gave 10.4 dB at 44.4 uA. Attempt 3 was committed (16034a1), drawn and run whole. XM12, three sense-mirror units (w=12u, l=2u, ng=3), sinks 0.75 sense currents from REPLICA, so the sensor runs at 1 uA plus 1.5 sense currents, 9.2 uA at 5 mA, with its pole near 9 MHz, and the held bleed was cut from twenty to fourteen sense currents to keep the ground current at 10 mA where it was. On the schematic it read 21.74 / 21.51 / 20.88 dB with 42.42 uA of quiescent current and at least 59.5 deg of margin. On the extracted core (signoff run of that commit) it read 21.10 / 20.58 / 20.42 dB, with psrr_10k at 62.0 dB, the phase margin at 58.22 deg, the quiescent current at 42.91 uA and load regulation at 4.05 mV in place of 1.53 mV. The same run failed three ways. The model's agreement read 29.95 % at ss_cold against 20 % (20.32 mV on the transistors against 26.40 mV on the model), because the model leaves the supply feedforward out and the tracking bias now shapes the load step. The model's fit stopped at tt, where the core's PG admittance at 3 MHz no longer exceeded the follower's conductance, so no tracking lag could be read. The dc bench found no operating point at ss_cold, 2.5 V, in mismatch sample 27, and the loop, linestep and rest benches reached theirs only through ngspice's transient fallback. The change was taken back in the next commit.

The row is reachable only with a feedforward that tracks the load, and landing it needs the supply feedforward in the model and an operating point that ngspice finds without help. It stays unmet on this revision at 7.27 dB (ff_hot).

## 24. The datasheet's tables

tcl/datasheet.tcl first paired the spec items of signoff's report.json with the rows of its table.md and found 30 against 32: signoff prints stretch rows as notes, not as items. Rows are now taken in the order of values.csv, which holds every row, and each row's least, greatest and worst value from values.csv must agree with table.md to its five printed digits, or the script stops.

The plots run copies of the benches through a generated configuration that includes signoff/kusadaptldo.toml. signoff refused the copy of the linestep deck, which never uses {vdd}, because such a deck runs only under a row that gives the reason. The generated configuration therefore carries one stretch row on the copy with the reason of linestep_high, and it gates nothing.

## 25. Edges faster than the own rows

The own rows hold VOUT between 1.05 V and 1.32 V for load edges of 1 us and supply ramps of 10 us. Scratch runs of copies of the fullstep and startup decks on this revision, with 300 ns load edges and a 1.5 us supply ramp (signoff sim, extracted core, three corners, 0 pF and 200 pF), show that faster edges are not held. The full-range load step reads 0.9954 V to 1.3807 V at ff_hot and 0 pF, 1.0398 V to 1.3690 V at ss_cold and 200 pF, and 1.0428 V to 1.3533 V at tt and 0 pF. The fast ramp at 50 uA peaks at 1.3441 V at ss_cold and 200 pF, 1.3315 V at tt and 200 pF and 1.3098 V at ss_cold and 0 pF, while at 10 mA it stays at or below 1.2005 V, and every case settles within 6 us. The transient boost acts only once VFB has left its window and drives its outputs through its replica pair, so it starts late on a fast edge, and at light load nothing but the load, the divider and the clamp takes the charge that a fast ramp leaves on VOUT. No row judged these cases then. Section 27 gives the rows that now judge them and the attempts made against them.

## 26. Output noise and the poly resistors

The kit's rhigh and rppd are its r3_cmc model, loaded through OSDI. Each was run alone on an AC current with no DC current at the three corners (tests/cases/resistor_noise.sp through signoff sim, make noise), and its noise at 1 kHz equals sqrt(4kT|Z|) to four digits, as does that of an ideal resistor. Both therefore make their thermal noise in a .noise run, and the noise bench adds no source beside them. rhigh also makes flicker noise: one divider unit (51.9 kOhm at tt) carrying 2 uA reads 220.8 nV/rtHz at 10 Hz and 39.9 nV/rtHz at 1 kHz against its 29.3 nV/rtHz thermal floor.

The noise bench drives the macro as the psrr bench does, with 200 pF on VOUT and the load as a noiseless B-source. RREF is made noiseless, so that the figures hold the macro's own noise. A reference's noise reaches VOUT with the divider's gain of 1.09, and the bench's 20 kOhm alone would add 19.8 nV/rtHz, which took the integrated figure at tt and 1 mA from 27.69 uV to 28.39 uV in a scratch run. The table below gives the figures on the extracted core (runs/noise.txt).

| Corner  | Load  | 1 kHz         | 100 kHz      | 10 Hz to 100 kHz |
|---------|-------|---------------|--------------|------------------|
| tt      | 1 mA  | 216.2 nV/rtHz | 63.4 nV/rtHz | 27.69 uV rms     |
| tt      | 10 mA | 190.2 nV/rtHz | 41.1 nV/rtHz | 21.48 uV rms     |
| ss_cold | 1 mA  | 204.5 nV/rtHz | 59.3 nV/rtHz | 26.06 uV rms     |
| ss_cold | 10 mA | 173.3 nV/rtHz | 41.1 nV/rtHz | 20.22 uV rms     |
| ff_hot  | 1 mA  | 236.3 nV/rtHz | 71.5 nV/rtHz | 30.71 uV rms     |
| ff_hot  | 10 mA | 216.0 nV/rtHz | 42.2 nV/rtHz | 23.66 uV rms     |

The shares come from the same bench with the core's schematic, which gives totals within 1 % of the extraction. The error amplifier's input pair XM1 and XM2, mostly flicker noise, carries 35 % to 40 % of the noise power at 1 mA and 55 % to 64 % at 10 mA. At 1 mA the supply feedforward's devices XM1, XM4, XM8 and XM11 carry another 41 %, which falls to 6 % or 7 % at 10 mA. The divider's top unit XR1 appears at VOUT with unity gain and carries 8 % to 15 % at 1 mA and 13 % to 25 % at 10 mA, and the poly resistors together carry 9 % to 28 % over the corners and loads. No row judges output noise.

## 27. Three attempts at the fast edges

The startup bench now takes its ramp time (tramp, 10 us by default) and the fullstep bench its edge time (tedge, 1 us by default), and both print a ring-down figure (ring_us, from the end of the ramp or of each edge to the last sample outside 1 % of the final value). The own rows startup_fast_peak, startup_fast_time, startup_fast_ring, fastedge_high, fastedge_low and fastedge_ring judge a 1.5 us ramp and 300 ns load edges at every corner, and the loop bench breaks the loop at PG with either detector of the transient boost held 3 uA past its threshold (held_over_margin, held_under_margin). Three changes of the transient boost were tried against them. Each was taken back, so the boost is that of the drawn core (sections 15 to 21), and the rows that it misses stay listed in signoff/pending with the figures of this revision's signoff run.

1. Slope detectors. The replica pair was replaced by two detectors that see VOUT through a capacitor into a gate biased by a resistor from the NBIAS mirror (1 pF and 200 kOhm over, 2 pF and 100 kOhm under), so that their thresholds are mirror ratios and do not move with the amplifier's offset. At 300 ns edges (schematic, signoff sim, three corners, 0 pF and 200 pF) the release peak rose to 1.4234 V to 1.5236 V and the step's floor fell to 0.9496 V at ff_hot and 200 pF, against 1.3533 V to 1.3807 V and 0.9954 V with the window detector. The 1 us step read 1.3811 V at tt, past the fullstep_high row. A 200 ns high-pass lets the gate follow only 0.2 V of a 0.32 V rise over 300 ns, and a W/L 1 device at 2 uA sits in moderate inversion, so the excess that reaches XO stays a few microamperes. A longer time constant would hold a start-up ramp back at the detector's threshold slope.
2. Stronger outputs on the window detector (schematic, signoff sim). A PMOS pull-up on PG driven from XO (80 x the excess), the gate sink at 10 x and 20 x, XC2 at 3 pF and 5 pF, the clamp at 200 x and 1200 x, the over tail boost at 48 x and an EAO sink driven from XU were tried one by one. The best set held the 300 ns step at every corner but ff_hot and 0 pF (1.0302 V to 1.3303 V there). The clamp at 1200 x made the release worse (1.4483 V at ff_hot), because its gate loads XO. The gate sink at 20 x set up a relay oscillation between the detectors after a 1.5 us ramp at 50 uA (VOUT between 1.14 V and 1.25 V for 7 us at ss_cold and 200 pF). The over tail boost at 48 x latched the loop at 2.3 V and ff_hot (VOUT 2.2758 V on the dc bench), and a larger feedforward into PG, which held the ramp's peak at 200 pF, raised the quiescent current to 43.89 uA at tt.
3. The best set of attempt 2 drawn and extracted (commit c0dbd42, DRC clean and LVS matching, 85,873 um²): a PG pull-up at 80 x from XO, the gate sink at 10 x, an EAO sink at 1 x from XU, and the clamp at 200 x. signoff run read 0.9859 V to 1.3361 V with 300 ns edges (ff_hot), a ramp peak of 1.4367 V (tt, 200 pF, 50 uA), a ring-down of 6.45 us (ss_cold, 200 pF, 50 uA), 98 nA of PG pull-up at rest at ff_hot (the XO node rests near 0.14 V there), a held-under loop that encircles -1 at 50 uA and 0 pF and a held-over margin of 35.28 deg, and it broke the locked model_undershoot row (23.79 % at ff_hot). The extraction moved the fast step's floor at ff_hot and 200 pF from 1.0563 V on the schematic to 0.9859 V.

The review of attempt 3's netlists (design review, section 9) traced the rest of it to the window detector itself. The under detector's 2 pF from VOUT into DB also charges on a supply rise, so it sinks PG while PG must follow VIN up, and the detectors' thresholds, 15 mV to 31 mV at VFB, sit inside the amplifier's offset spread at ff and -40 C. A detector whose current comes from the slope of VOUT alone, fed into a low-impedance current input rather than a gate, with its slew kept out of the supply path, is the direction that these runs leave.

## 28. Records read from signoff's output

The crossings, mismatch and yield records and the plots take their benches, corners, limits and worst cases from what signoff sim prints, and the TOML reader that the scripts shared was removed. Four points came up on the way.

runs/crossings.toml includes signoff/kusadaptldo.toml and adds six corners. signoff accepts new corners in an including file, but refuses a corner that repeats an included corner's name with other settings ("corner ss_cold: res is already set, to another value, by an included file", signoff validate of a scratch file), so the crossings keep names apart from the locked corners.

signoff sim's --corner stands in for every row's corners, so the included rows are judged at the crossings under their own names, function_typical among them. The crossings file's five copies of the project's rows were therefore dropped. The record's rows now carry the project's names, with the same values as before (make crossings).

--samples runs every named bench over the samples and prints each figure's spread, but it judges samples only under rows with a samples key, and the other rows stay nominal. The 30-sample runs at the crossings in sections 18 and 20 were read from that spread. The release peak of section 20 is now judged by two sampled rows in runs/crossings.toml, and the record reads 1.3225 V in sample 8 against 1.32 V (missed) and at worst 1.0936 V (sample 30) against 1.05 V.

At ss_cold the rest rows read about 1.50 pA of gate sink and 0.51 pA of tail boost in all four cases over 30 samples. The first yield run took the case where one row came closest to its limit and picked 10 mA and 2.5 V by 0.1 fA, so the case is now picked by the sum of the rows' shares of their limits, which gives 50 uA and 3.6 V at every corner (make yield). In that run sample 68 at ss_cold found its operating point only through ngspice's transient fallback, after gmin and source stepping failed, and its replicas read -0.208 nA of clamp current and -4.75 pA of tail boost. A scratch rerun of the sample's deck put XO at 0.098 V and XU at 0.152 V, with the replicas' drains above their sources, where no current can flow backwards at DC, so the readings come from the fallback's point. The record names such samples. Over the 200 samples at ss_cold, 50 uA and 3.6 V, the case of section 20's last point, VFB sat at most 12.2 mV below VREF (sample 192) and the gate sink reached 33.2 pA (sample 173), and every rest row holds in every sample at the three corners.

The rest bench now also sweeps a current into each detector's excess node, XU and XO, with the loop closed, and prints the current at which the pass-gate sink reaches 1 uA (under_margin_ua) or the clamp 10 uA (over_margin_ua). That current is what the detector's copy lacks of its threshold, with the loop's offset and every device's own draw in the sample. Over 200 samples (make yield) the under detector's least distance is 0.35 uA at ss_cold (1.37 uA on average, 0.33 uA one sigma), 0.79 uA at tt and 1.42 uA at ff_hot, and the over detector's 0.39 uA at ss_cold, 0.54 uA at tt and 0.73 uA at ff_hot.

## 29. Benches that reach the boost by net name

The rest bench's replicas and the loop bench's hold currents reach the transient boost through the extracted core's net names (xbst_xo, xbst_xu). Run on the schematic, whose names differ, each name made a new node that rshunt held at exactly 0 V, or at megavolts with a hold current into it. The rest rows then read nothing at rest and the held loop cases read the unheld loop, and both would have passed. Both benches now check the two nets after the operating point, and print no figure (rest) or write no raw file (a held loop case) when either sits at 0 V or above VIN, so the rows fail as unmeasured (signoff sim of both benches with --schematic at tt).

## 30. Switch drivers without supplies in the routed trim logic

The trim logic's fifteen switch drivers (u_drive_1 to u_drive_15, sg13g2_buf_1) are marked dont_touch before floorplanning, so that the flow neither resizes, removes nor buffers them. The first routed database held them with their VDD and VSS pins unconnected, and every step that ran global_connect warned "u_drive_N is marked do not touch and will be skipped in global connections" (ODB-0383, make flow). The timing and route figures were unaffected, because the pins carry no timing, but the SPICE netlist written from that database would have left the drivers without a supply. The flow's floorplan hook (flow/keep_drivers.tcl) now adds the kit's VDD and VSS global connections and runs global_connect before it marks the drivers, and every instance of the routed database is on VDD and VSS since.

## 31. Unknown outputs counted on a correct reset

The first run of the trim logic's reset testbench counted all 15 switch outputs as unknown after reset, although SW8 read 1 and the others 0 (make logic). Icarus 13 returns 1 from $isunknown for a bit that is selected by a variable index (here the loop's k), whatever the bit holds, and gives the right answer for a constant select or a whole vector. The testbench now compares each bit with 0 and 1 by case equality, and counts 0 unknown outputs on the design. Removing the code register's reset in a scratch copy brings the count to 15, so the check still fails where it should.

## 32. The register's cells stop Gear-2 integration

With the trim register on its own cells (572 sg13_lv transistors) and powered from VOUT, the function bench stopped with "timestep too small" at ss_cold, 4.86 us into the supply ramp, where VOUT passes about 0.47 V (signoff sim, trouble reported on vref). A maximum step of 20 ns, 10 ns, 15 ns to 50 ns, itl4 of 50 and 100, gmin of 1e-10, abstol, vntol, trtol, chgtol, rshunt from 1e9 to 1e20 Ohm, the trapezoidal method and Sparse against KLU all stopped within 30 ns of the same time. The same happens outside the macro. The routed logic alone on a 0.2 us supply ramp at ss stops at 0.44 V in 8 of 10 mismatch samples. A single sg13g2_dfrbpq_1 toggled through sg13g2_buf_1 at 10 MHz and 1.2 V stops in 1 of 16 samples at ss_cold and at tt and -40 C, and in none at tt and 27 C. Inverters, buffers and simple gates with slow inputs never stopped, so the flip-flops' feedback is what triggers it. Source edges of 5 ns into the pin cells made it worse (6 of 16), and 0.2 ns and 0.05 ns edges removed it in that test (16 of 16).

Backward Euler (maxord=1) with a 1 fF capacitor from every node to ground (cshunt) carries the function bench, the trim search and the register's start-up at RST_N low through at every corner. Both stay out of the locked start-up and transient benches, because Backward Euler damps. On a 1.5 us ramp at tt and 0 pF it read the start-up peak 8 mV low against Gear-2 (1.2849 V against 1.2929 V), and still 8 mV low at a 5 ns step. The start-up bench therefore holds the switch-driver cells at the reset code under Gear-2, as the other benches do. With RST_N low from power-up the register is at the reset code once its cells can drive, and the hv switches need about 0.7 V of gate drive, so the divider sees the same code. The register's own start-up runs in the trim_startup bench, whose 10 us ramp reads the peak within 1 mV of Gear-2 at tt (1.1992 V against 1.2001 V). The pin cells there and in the function bench switch in 0.1 ns.

One case is still not simulated. With the reset missed at power-up, the register's flip-flops power up undecided, and at ss_cold ngspice stops at 3.95 us under both methods. The late-reset rows therefore run at tt and ff_hot, and the case stays listed in signoff/pending. At tt and ff_hot the cells come up at code 8 (the flip-flops settle at Q = 0, and bit 3 is stored inverted), so a start-up at the highest code is run apart, on the startup_code bench, with the switch-driver cells holding code 15 from power-up under Gear-2 at every corner.

## 33. Rows that the trim left without a value

The signoff run of commit ef02e25 (make datasheet) ended in SIGNOFF FAIL with three locked rows unmeasured, and the trim did not land then.

The dc bench found no operating point at 50 uA, ss_cold, 3.6 V and mismatch sample 22. Gmin and source stepping both failed, and the bench keeps ngspice's transient fallback off. A nodeset of VOUT, of the switch lines and of the cells' inner nodes, gmin of 1e-10, larger itl1, gminsteps and srcsteps, and cshunt did not help. The solution exists. In copies of the sample's deck, the same sweep with the switch-driver cells replaced by ties converged and read 1.1922 V at 50 uA. With the cells in place, the sweep run from 10 mA down to 50 uA reached the same 1.1922 V by continuation. The forward sweep also converged with rshunt lowered to 1e10 Ohm, at 1.1918 V. This sample's VOUT falls by 2.17 mV from 10 mA to 50 uA, against 0.18 mV in the others, with VFB 6.7 mV below VREF at 50 uA. Fix: the dc bench sweeps from full load down. All 30 samples at ss_cold and 3.6 V then gave values, 1.1887 V to 1.2017 V (signoff sim --samples 30). The whole run of the datasheet's revision measured every sample at every corner.

The function bench at ss_cold stopped at 62.4 us, during the write, and trim_startup's late-reset case at tt at 15.4 us, also during its write. Both had 20 fF of wire load on each switch line and 2 fF on each tap. Without those loads both ran through in single runs: a 0.2886 % error and a 0.9193 % write step at ss_cold, and a 1.2292 V peak in the late-reset case. They also ran through in the whole run. In a copy of the ss_cold function deck with the 20 fF loads put back, ngspice stopped again at 62.4 us, with the trouble reported on VREF. With 1 pF more on VREF it stopped at 62.3 us. Under Gear-2, and under Backward Euler with reltol at 1e-3, it stopped at 4.87 us during power-up. This fits the chaotic behaviour of section 32. A 500 Ohm and 5 pF filter between VOUT and the register's supply let the loaded ss_cold write pass in one diagnostic run, and was not adopted as a block. The loads stay out, and review finding R4 stays open in signoff/pending. The lines' capacitance will come from the drawn macro's extraction.

## 34. The pass device's fingers

The sense device is one 2 um finger, and the pass device had 200 fingers of 10 um, so a sense finger drawn inside the array could not match its neighbours. The pass device now has 1000 fingers of 2 um, and the ratio stays 1:1000. Copies scaled to a 10 um sense finger would have raised the ground current at 10 mA by the sense leg's share.

Written as one sg13_hv_pmos of 1000 fingers, it stopped the model bench ("pass gate capacitances are not positive"). The fit read the gate-to-VOUT capacitance from the drain current under gate drive. For the same 2000 um at 1 mA and tt, that reading was +0.275 pF with 200 fingers of 10 um, -0.293 pF with five devices of 200 fingers of 2 um, and -5.52 pF with one device of 1000 fingers. Read instead from the gate current with the drain driven, the same three give 0.331 pF, 0.334 pF and 0.334 pF (ngspice, kit models, scratch decks). The drain current under gate drive also holds the channel's transcapacitance, and the kit's model gives one device of 1000 fingers twenty times the transcapacitance of five devices of 200. Fix: the fit reads the capacitance from the gate current with the drain driven, and the pass device is written as the five rows of 200 fingers that are drawn. At tt the model bench then reads 2.91 % undershoot error and a 34.47 MHz pass-gate pole at 10 mA, against 3.15 % and 36.14 MHz before (signoff sim, model bench). At 1 mA and tt the 2 um fingers need 7 mV less VSG than the 10 um ones (0.697 V against 0.704 V, scratch decks), and the sense finger now matches them.


## 35. Newton runaway on the register's cells

The stops of sections 32 and 33 have one cause, which lies in ngspice's handling of the kit's OSDI models and not in the circuit. The PSP103 model has no voltage limiting, so a Newton iteration over a long step through a fast change in the register's cells can overshoot and run away. ngspice then rejects the step and retries it with an eighth of the step, but its OSDI interface evaluates the models at the last Newton iterate rather than at the last accepted point. Every retry therefore starts from the runaway values, which grow to about 1e70 V and then to NaN, and the step is cut down to the minimum. The trouble is reported on VREF only because VREF is the first unknown after the two source nodes, so more capacitance on VREF could not help.

Both stops were traced in copies of the decks that signoff wrote (trim_startup with the late reset at ss_cold, and function at ss_cold with the drawn divider). With ngspice's debug output on, both printed "non-convergence, node vref is nan" before the stop. A copy of the kit's PSP103 source compiled with OpenVAF reproduced both stops within a few nanoseconds, and a print of each device's terminal voltages on every evaluation showed the sequence.

- In trim_startup's late-reset case at ss_cold, the copy's step from 3.9521 us to 3.9553 us (3.1 ns) came while the undecided flip-flops settled with VOUT at 0.76 V. The first Newton update put an inner node of one flip-flop's output stage at 2.40 V, the iterate passed 1e70 V in the 14th iteration, and the first evaluation of each of the 12 retries was already at NaN.
- In the function bench at ss_cold, ngspice did not set the breakpoint at the end of SCK's fifth rise (62.4001 us), so the step after the corner at 62.4 us went to 62.402 us, across the whole 0.1 ns edge. The SCK pin cell's inner node went to -5.3 V in the first iteration. After the corners of the earlier edges the step was 10 ps. The late-reset stop at tt in section 33, at 15.4 us, also falls on that bench's fifth SCK edge.

The stops came back whenever the netlist changed slightly with no change in the circuit: moving the 30 fF VFB load from the divider to the top level, the drawn divider's extraction, or the pass device's new fingers (section 34), at 62.4 us in the function bench at ss_cold or at 15.2 us in trim_startup's late-reset case at tt. Fix: SCK is written as a PWL with the same edges in both benches, because ngspice sets a breakpoint at every PWL corner, as it does for SDI and LOAD and in the trim search. On this revision's circuit the function bench at ss_cold then reads a 0.2879 % error and a 0.9193 % write step, and the late-reset case at tt a 1.2291 V peak (signoff sim). With the drawn divider's extraction in place of its schematic (signoff sim, a scratch configuration), the same change carried the function bench through at every corner.

The flip-flops' undecided power-up is a second trigger, which the PWL does not remove. ngspice's charge tolerance (chgtol, 10 fC by default) hides the settling of a cell node that holds about 1 fC. With chgtol at 0.1 fC the late-reset case ran through at ss_cold, with a 1.2280 V peak, 1.2165 V at code 15 and 1.1973 V after the reset, and with the drawn divider at every corner. Runs with 1 fC and 0.01 fC also passed that point, so the value is not tuned to one run. Each late-reset case then takes 17 to 20 minutes, against 3.5 minutes before, so the setting waits for the macro's next sign-off run, and the late-reset rows still run at tt and ff_hot.
