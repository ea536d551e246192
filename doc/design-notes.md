# kusadaptldo design notes

Each design failure met on the way is kept here with its cause and its fix. Sections 1 to 4 come from scratch runs of the top level with the kit's models, made before the project's benches existed. The later sections name the bench that showed them.

## 1. Start-up overshoot to 1.41 V at ff_hot and 50 uA

The first cut had a 6 uA fixed tail and a 9.6 pF Miller capacitor. On a 10 us ramp to 3.3 V at ff_hot with a 24 kOhm load and 200 pF, VOUT followed VIN out of dropout and then overshot to 1.41 V. Once the loop closes, EAO must rise with VIN at 0.33 V/us, so the amplifier must push about 3.3 uA through Cc. After dropout EAO starts from its floor, and the pair needed most of its tail to catch up, so PG lagged and the pass device stayed over-driven for about a microsecond.

The fix is a supply-ramp feedforward in the amplifier. A 1 pF MIM capacitor from VIN drives an NMOS diode, and two mirrors with a gain of ten source its current into EAO. A rising VIN therefore delivers about Cc x dVIN/dt into EAO, which is what EAO needs to follow VIN. The path carries no current at DC, so it adds no offset and no small-signal term. Before the loop closes it also holds PG up, so VOUT rises at about 0.2 V/us at light load. The startup bench puts VOUT inside the 3 % window 5.5 us to 12.9 us after the ramp starts, well inside the 20 us limit.

## 2. Gain shelf at 10 mA with a 10 kOhm nulling resistor

With Rz = 10 kOhm placed for the 50 uA output pole, the loop gain at 10 mA flattened above the zero at about β·gm1·Rz = 1.8 (+5 dB), because the load-tracking tail raises gm1 with load. At ss_cold, 10 mA and 200 pF the gain crossed 0 dB a second time near 35 MHz with no phase margin left. Rz was cut to 1.5 kOhm (and later to 250 Ohm, section 6), and the fixed tail was cut to one IBIAS unit (2 uA), so the 50 uA unity-gain frequency fell to about 360 kHz, well below the 1.2 MHz output pole at 200 pF. The light-load phase margin then rests on that separation rather than on the zero.

## 3. Comparator slew boost oscillated during the ramp

Before the feedforward, a slew boost was tried. A copy of the VFB-side mirror current was compared with 5/8 of the tail, and the excess was mirrored into EAO with a gain of 32. It cut the ff_hot peak to 1.29 V, but VOUT then swung between 1.11 V and 1.27 V during the ramp. Above its threshold the boost multiplied the amplifier's transconductance about 17 times, so the boosted loop crossed 0 dB far above the 1.2 MHz output pole at 50 uA and oscillated until the ramp ended. A boost gain small enough to keep that loop stable (about 4) left an 86 mV error at ff_hot. The boost was dropped for the feedforward of section 1.

## 4. Operating point lost at ss_cold

At ss_cold an ideal current sink on VOUT pulled VOUT to -7 V while ngspice stepped the sources for the operating point, and the solver settled there with the pass device off. With the sink fixed, the search still failed at 3.3 V and 1 mA with a singular matrix at NBIAS, a net that reaches only gates and the filter resistor. The loop and psrr benches now use a load sink that loses compliance below about 0.1 V, and the simulator options add 1 TOhm from every node to ground (rshunt). With both, the operating point converges at every corner, supply from 2.5 V to 3.6 V and load from 50 uA to 10 mA. The dc, loadstep and iq benches start from 50 uA, where the plain sink converges, and switch off ngspice's transient fallback so that a lost operating point stops the run.

## 5. Start-up overshoot to 1.41 V at ff_hot and 10 mA

Raising the load-tracking tail from 2.5 to 3.5 sense currents brought a 1.41 V peak back at ff_hot with a 120 Ohm load (startup bench). In dropout the pass device is in triode while the sense PMOS, with its drain at a diode, stays saturated and copies far more than 1/1000 of the pass current. The tail then took over 100 uA at VIN = 1.6 V, the input pair went into triode and EAO could not rise. A PMOS cascode with its gate at NBIAS now sits under the sense PMOS. While VIN is below about 2 V it leaves the sense device too little voltage to carry more than a few microamps, and above 2.5 V it only holds the sense drain near 1.3 V. The peak is 1.1998 V at every corner since.

## 6. Inner-loop margin of 37 deg at 10 mA and 200 pF

The PG break of the loop bench gave 36.6 deg at 10 mA and 40.1 deg at 5 mA with 200 pF at tt, crossing near 25 MHz. The inner loop crosses where gm of the pass device equals the output capacitance's admittance, and the pass-gate pole of the follower sat just above it. More follower current helped at 200 pF but cost margin at 0 pF, where the same loop crosses at up to 250 MHz on parasitic poles. The lever that helped everywhere was Rz. Rz and the capacitance at EAO add a pole in the path from VOUT back to EAO, and at 1.5 kOhm that pole fell near the 0 pF crossing. The fix is Rz = 250 Ohm, a 2 mm pass device in place of 2.8 mm (less gate capacitance, still 10 mA at VSG 1.10 V at ss_cold), two sense currents into the pull-up reference, and a 1 uA minimum leg in place of 2 uA, since more follower current at 50 uA also costs margin at 0 pF. The worst margin over both breaks, every load and capacitance and every corner is 54.6 deg (ss_cold, 50 uA, 0 pF, PG break).

## 7. Junction areas

The kit computes source and drain areas and perimeters when the netlist passes none. This was checked on the top level at tt by printing the device parameters: the pass device gets AS = 383 um² and AD = 380 um², and the amplifier's input device AS = 5.3 um², so no zero is passed down to the models.

## 8. Stronger feedforward slowed start-up

Raising the feedforward gain from 10 to 12, so that it alone would cover Cc x 0.33 V/us at the wcs capacitor corner, lengthened start-up at ss_cold and 50 uA from 12.9 us to 16.0 us (startup bench). Before the loop closes the feedforward pushes EAO up against the amplifier's 2 uA tail, which holds the pass device near its threshold during the ramp, and VOUT then climbs at only Itail/Cc, about 0.19 V/us, once the ramp ends. The gain stays at 10. The feedforward then supplies 3.05 uA at ss_cold, and the tail supplies the rest, which the ramp_feedforward row checks.
