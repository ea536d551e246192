# kusadaptldo design notes

Each design failure met on the way is kept here with its cause and its fix. Figures come from scratch runs of the top level at the named corner with the kit's models, before the project's benches existed, unless a bench is named.

## 1. Start-up overshoot to 1.41 V at ff_hot and 50 uA

The first cut had a 6 uA fixed tail and a 9.6 pF Miller capacitor. On a 10 us ramp to 3.3 V at ff_hot with a 24 kOhm load and 200 pF, VOUT followed VIN out of dropout and then overshot to 1.41 V. Once the loop closes, EAO must rise with VIN at 0.33 V/us, so the amplifier must push about 3.3 uA through Cc. After dropout EAO starts from its floor, and the pair needed most of its tail to catch up, so PG lagged and the pass device stayed over-driven for about a microsecond.

The fix is a supply-ramp feedforward in the amplifier. A 1 pF MIM capacitor from VIN drives an NMOS diode, and two mirrors with a gain of ten source its current into EAO. A rising VIN therefore delivers about Cc x dVIN/dt into EAO, which is what EAO needs to follow VIN, and the path carries no current at DC, so it adds no offset and no small-signal term. With it the peak at every corner and both loads equals the settled value (1.198 V to 1.200 V), and VOUT enters the 3 % window 5.2 us to 13.0 us after the ramp starts.

## 2. Gain shelf at 10 mA with a 10 kOhm nulling resistor

With Rz = 10 kOhm placed for the 50 uA output pole, the loop gain at 10 mA flattened above the zero at about β·gm1·Rz = 1.8 (+5 dB), because the load-tracking tail raises gm1 with load. At ss_cold, 10 mA and 200 pF the gain crossed 0 dB a second time near 35 MHz with no phase margin left. Rz was cut to 1.5 kOhm, which keeps the shelf near -14 dB at 10 mA, and the fixed tail was cut to one IBIAS unit (2 uA), so the 50 uA unity-gain frequency fell to about 360 kHz, well below the 1.2 MHz output pole at 200 pF. The light-load phase margin then rests on that separation rather than on the zero.

## 3. Comparator slew boost oscillated during the ramp

Before the feedforward, a slew boost was tried. A copy of the VFB-side mirror current was compared with 5/8 of the tail, and the excess was mirrored into EAO with a gain of 32. It cut the ff_hot peak to 1.29 V, but VOUT then swung between 1.11 V and 1.27 V during the ramp. Above its threshold the boost multiplied the amplifier's transconductance about 17 times, so the boosted loop crossed 0 dB far above the 1.2 MHz output pole at 50 uA and oscillated until the ramp ended. A boost gain small enough to keep that loop stable (about 4) left an 86 mV error at ff_hot. The boost was dropped for the feedforward of note 1.

## 4. Operating point lost with an ideal load sink

At ss_cold and 2.5 V, an ideal current sink on VOUT pulled VOUT to -7 V while ngspice stepped the sources for the operating point, and the solver settled there with the pass device off. The AC figures of that point were meaningless (loop gain below -70 dB). Benches now hold VOUT near 1.2 V with a .nodeset, or use a sink whose current falls to zero near 0 V.
