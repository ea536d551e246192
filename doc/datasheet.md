# kusadaptldo datasheet

Capacitor-less low-dropout regulator, 1.2 V at up to 10 mA, IHP SG13G2

## 1. Description

kusadaptldo is a hard macro that supplies 1.2 V to the sg13_lv readout domain of a sensor chip from a 2.5 V to 3.6 V supply, over -40 C to 125 C, at load currents from 50 uA to 10 mA and with 0 pF to 200 pF of on-chip capacitance on its output. No external capacitor is needed. Every device of the regulator is an sg13_hv transistor or a kit passive (cap_cmim, rppd, rhigh). The trim register, powered from VOUT, is built from the kit's sg13_lv standard cells.

The pass device is a common-source PMOS whose gate is driven by a PMOS source follower. A sense PMOS at 1/1000 of the pass width copies the pass current, and mirrors add that copy to the follower's pull-up and to the error amplifier's tail. The pass-gate pole and the loop's bandwidth therefore rise with the load, while the quiescent current stays below 50 uA at light load. A Miller capacitor with a small nulling resistor from the amplifier output (EAO) to VOUT makes EAO the dominant pole at every load.

Three further paths hold VOUT through transients. A class-AB supply feedforward pushes about Cc x dVIN/dt into or out of EAO, so the pass gate follows supply steps in both directions and VOUT rises at most 3.03 mV above its settled value on the specification's 10 us supply ramp at the three corners (startup bench, extracted core: 1.2003 V against 1.1973 V at ss_cold, 50 uA and 200 pF). Faster ramps at light load overshoot further (section 13, the fast-ramp row startup_fast_peak). A transient boost, a replica of the error pair used as a window detector on VFB, raises the amplifier's tail and either clamps VOUT or pulls the pass gate down once VFB leaves its window, and carries only its bias inside it. A bleed of twenty sense currents, held for about 1.6 us, keeps the pass device out of deep weak inversion just after a load release.

The divider is trimmed in 16 codes of about 0.23 % each, written once at test over a four-pin serial port from the readout domain (section 10).

## 2. Block diagram

The signal path is shown below.

```
 VIN ──┬──────────────┬───────────────────┬────────────────┬───────────────────┐
       │          supply feedforward   pull-up          sense 1:1000        pass PMOS
       │          (5 pF, gain 2)       (PBIAS)          (gate PG)           (gate PG, 2 mm)
 VFB ──┤+\  EAO       │           ┌───────────┐  PG        │                   │
 VREF ─┤- >───────────┴──────────▶│ PMOS SF   │────────────┴──────┬────────────┤
       │ EA                       └───────────┘                   │            │
       │   ▲ tail = 2 uA + 3.5 Isense     pull-up = 3 x (3 uA + 2 Isense)      │
       │   │                                                      │            │
       │   └── tail boost ── transient boost (window on VFB) ── gate sink      │
       │                            └── clamp ─────────────────────────── VOUT ┼── 0 to 200 pF
 IBIAS ─▶ adaptive bias (NBIAS, NSENSE, PBIAS) ── held bleed, 20 Isense ── VOUT │
           EAO ── Rz 250 Ohm (rppd) ── Cc 9.6 pF (cap_cmim) ── VOUT            │
           PG ── 1 pF (cap_cmim) ── VOUT                                       │
           VOUT ── 1 unit ── VFB ── 11 units at code 8 ── VSS  (rhigh, trimmed) ┘
 SCK, SDI, LOAD, RST_N ─▶ trim register (on VOUT) ── one-hot switches to VSS
```

## 3. Ports

The macro has nine ports. The four trim pins belong to the readout domain and must be driven from cells powered by VOUT, so that no pin is high while VOUT is down.

| Port  | Direction | Range                 | Notes                                                    |
|-------|-----------|-----------------------|----------------------------------------------------------|
| VIN   | supply    | 2.5 V to 3.6 V        | bulk of every PMOS but the follower, whose well is PG    |
| VSS   | ground    | 0 V                   | substrate                                                |
| VOUT  | output    | 1.2 V, 50 uA to 10 mA | 0 pF to 200 pF on chip; also the trim register's supply  |
| VREF  | input     | 1.1 V                 | from the reference through 20 kOhm, gate load only       |
| IBIAS | input     | 2 uA into the pin     | drawn by an NMOS diode, from the chip's PMOS bias mirror |
| SCK   | input     | 0 to VOUT             | trim serial clock, 10 MHz at most                        |
| SDI   | input     | 0 to VOUT             | trim serial data, MSB first                              |
| LOAD  | input     | 0 to VOUT             | moves the shifted code into the register                 |
| RST_N | input     | 0 to VOUT             | asynchronous reset to code 8, active low                 |

RST_N must be held low from power-up until VOUT is up, and the code must be written again after every power-up (section 10).

## 4. Operating conditions

The figures of sections 5 to 8 hold under the conditions below. The bias current and the reference may arrive up to 30 us after the supply (late bench).

| Parameter               | Min    | Typ    | Max    | Unit |
|-------------------------|--------|--------|--------|------|
| Supply VIN              | 2.5    | 3.3    | 3.6    | V    |
| Junction temperature    | -40    | 27     | 125    | C    |
| Load current            | 0.05   |        | 10     | mA   |
| Capacitance on VOUT     | 0      |        | 200    | pF   |
| Reference VREF          |        | 1.1    |        | V    |
| Bias current into IBIAS |        | 2      |        | uA   |

The three corners of the characteristics are tt (typical process, 3.3 V, 27 C), ss_cold (slow process, 2.5 V, -40 C, wcs resistors and capacitors) and ff_hot (fast process, 3.6 V, 125 C, bcs resistors and capacitors). A row's own conditions (load, capacitance, supply) can override the corner's supply, as its parameter says.

## 5. Electrical characteristics

Every figure in the tables of sections 5 to 9 and in the last table of section 10 is generated, and the sentence below names the run that made them.

<!-- generated by tcl/datasheet.tcl: run -->
Generated by tcl/datasheet.tcl from signoff 1.6c, `signoff run` of signoff/kusadaptldo.toml and signoff/ldo_core.toml on 2026-12-25, on the design files of commit 792a582.
<!-- end of run -->

The table below gives every row of the specification. Min and Max are the least and the greatest value over the three corners and every load, capacitance, supply and mismatch sample that the row names. Typ is the value at tt, or the worst at tt where the row has several cases there. Worst at names the case that sets the row's margin. Rows marked stretch gate nothing and are printed whether met or not.

<!-- generated by tcl/datasheet.tcl: spec -->
| Row              | Parameter                                                                | Min     | Typ    | Max    | Unit | Limit                | Worst at                     | Verdict        | Source                        | Bench    |
|------------------|--------------------------------------------------------------------------|---------|--------|--------|------|----------------------|------------------------------|----------------|-------------------------------|----------|
| function_typical | VOUT error at 1 mA, whole circuit, typical corner                        | 0.1652  | 0.1652 | 0.1652 | %    | ≤ 3 %                | tt                           | met            | extracted core, trim register | function |
| function_corners | VOUT error at 1 mA, whole circuit, every corner                          | 0.08252 | 0.1652 | 0.2879 | %    | ≤ 3 %                | ss_cold                      | met            | extracted core, trim register | function |
| vout_low         | lowest VOUT, 50 uA to 10 mA, 2.5 V to 3.6 V, mismatch                    | 1.1897  | 1.1911 | 1.2023 | V    | ≥ 1.164 V            | ss_cold vdd=2.5 sample 23    | met            | extracted core                | dc       |
| vout_high        | highest VOUT, 50 uA to 10 mA, 2.5 V to 3.6 V, mismatch                   | 1.1921  | 1.2025 | 1.2037 | V    | ≤ 1.236 V            | ff_hot vdd=3.6 sample 5      | met            | extracted core                | dc       |
| load_regulation  | VOUT change from 50 uA to 10 mA at 2.5 V input                           | 0.2318  | 0.5552 | 1.4375 | mV   | ≤ 20 mV              | ss_cold vdd=2.5              | met            | extracted core                | dc       |
| phase_margin     | loop phase margin at 50 uA, 1 mA and 10 mA, 0 pF and 200 pF, both breaks | 59      | 62.86  | 104.7  | deg  | ≥ 45 deg             | ss_cold cload=200p iload=10m | met            | extracted core                | loop     |
| undershoot       | VOUT undershoot, 1 mA to 5 mA step, 2 us edges                           | 21.76   | 25.37  | 32.61  | mV   | ≤ 150 mV             | ff_hot vdd=3.3               | met            | extracted core                | loadstep |
| settling         | settling to 1 % after the 1 mA to 5 mA step                              | 1.2417  | 1.2555 | 1.57   | us   | ≤ 5 us               | ff_hot vdd=3.3               | met            | extracted core                | loadstep |
| psrr_10k         | PSRR at 10 kHz, 5 mA, 3.3 V                                              | 62.6    | 67.22  | 73.14  | dB   | ≥ 40 dB              | ss_cold vdd=3.3              | met            | extracted core                | psrr     |
| psrr_1meg        | PSRR at 1 MHz, 5 mA, 3.3 V                                               | 6.9488  | 8.0337 | 8.2824 | dB   | ≥ 20 dB              | ff_hot vdd=3.3               | unmet, stretch | extracted core                | psrr     |
| startup_time     | time to VOUT within 3 % after a 10 us supply ramp                        | 3.7575  | 5.9741 | 6.4261 | us   | ≤ 20 us              | ss_cold iload=10m vdd=3.3    | met            | extracted core                | startup  |
| startup_peak     | highest VOUT from the start of the supply ramp to the end of the run     | 1.1973  | 1.1985 | 1.2003 | V    | ≤ 1.32 V             | ss_cold iload=50u vdd=3.3    | met            | extracted core                | startup  |
| quiescent        | quiescent current at 50 uA load, 3.3 V, 27 C                             | 42.7    | 42.7   | 42.7   | uA   | ≤ 50 uA              | tt                           | met            | extracted core                | iq       |
| vout_2v3         | VOUT at 2 mA and 2.3 V input                                             | 1.1959  | 1.1974 | 1.1989 | V    | ≥ 1.164 V, ≤ 1.236 V | ss_cold vdd=2.3              | met, stretch   | extracted core                | dc       |
| model_undershoot | model load-step undershoot against the transistors                       | 2.91    | 2.91   | 9.46   | %    | ≤ 20 %               | ss_cold                      | met            | model, extracted core         | model    |
<!-- end of spec -->

Each figure's source is one of those below, read from the netlists that signoff gave each bench's runs. The core (amplifier with its bias, buffer, compensation, supply feedforward and transient boost) is drawn and simulated as its extraction, capacitance only. The pass device and the divider are schematic, with estimated wire loads on PG and VOUT, so signoff prints these rows as met on the schematic.

<!-- generated by tcl/datasheet.tcl: sources -->
| Source                                                          | What was simulated                                                                       | Benches                                                                                         |
|-----------------------------------------------------------------|------------------------------------------------------------------------------------------|-------------------------------------------------------------------------------------------------|
| RTL                                                             | trim logic RTL with the kit's cell models, in Icarus                                     | trim_logic, trim_reset                                                                          |
| error amplifier, adaptive bias and supply feedforward schematic | error amplifier, adaptive bias and supply feedforward schematic                          | ramp_feed                                                                                       |
| extracted core                                                  | extracted core, schematic kit cells, pass device and divider                             | dc, loop, loadstep, psrr, startup, iq, linestep, fullstep, late, rest, startup_code, trim_steps |
| extracted core, trim register                                   | extracted core, schematic pass device, divider and trim register                         | function, trim_startup, trim                                                                    |
| model, extracted core                                           | Verilog-A model fitted to runs of the extracted core, schematic pass device and divider  | model                                                                                           |
| routed logic                                                    | trim logic routed by the stock OpenROAD flow, timed at the slow and fast Liberty corners | trim_flow                                                                                       |
| transient boost schematic                                       | transient boost schematic                                                                | boost_block                                                                                     |
<!-- end of sources -->

## 6. Transients

The specification names a 1 mA to 5 mA load step and a 10 us start-up ramp. A chip's supply and load move further than that, and the rows below hold VOUT between 1.05 V and 1.32 V, the readout domain's limits, through them. The linestep bench steps VIN from 2.5 V to 3.6 V, back and up again with 1.1 us edges at 50 uA, 1 mA and 10 mA. The fullstep bench steps the load from 50 uA to 10 mA and back with 1 us edges. The start-up rows repeat the specification's with no load capacitance, and the late bench holds IBIAS, VREF or both off for 30 us after the supply ramp. The ramp_feed bench and the rest rows hold the supply feedforward and the transient boost to their standing currents once the supply and the loop have settled, the latter over 30 mismatch samples at each corner. The pass-gate pole at 10 mA comes from the follower's transconductance in the model bench's runs of the extracted core and must stay ten times above the main loop's 0 dB crossing at 10 mA (2.3 MHz at most, loop bench).

<!-- generated by tcl/datasheet.tcl: own -->
| Row               | Parameter                                                                        | Min      | Typ      | Max      | Unit | Limit    | Worst at                                        | Verdict | Source                                                          | Bench       |
|-------------------|----------------------------------------------------------------------------------|----------|----------|----------|------|----------|-------------------------------------------------|---------|-----------------------------------------------------------------|-------------|
| ramp_feedforward  | current fed into EAO while VIN rises at 0.33 V/us                                | 3.1013   | 3.4471   | 3.7926   | uA   | ≥ 2.5 uA | ff_hot                                          | met     | error amplifier, adaptive bias and supply feedforward schematic | ramp_feed   |
| feedforward_off   | feedforward current left 50 us after the ramp                                    | 5.10e-05 | 5.10e-05 | 0.001598 | nA   | ≤ 20 nA  | ff_hot                                          | met     | error amplifier, adaptive bias and supply feedforward schematic | ramp_feed   |
| linestep_high     | highest VOUT through supply steps between 2.5 V and 3.6 V                        | 1.2382   | 1.2818   | 1.2848   | V    | ≤ 1.32 V | ff_hot cload=0 iload=50u                        | met     | extracted core                                                  | linestep    |
| linestep_low      | lowest VOUT through supply steps between 2.5 V and 3.6 V                         | 1.1036   | 1.1166   | 1.1559   | V    | ≥ 1.05 V | ff_hot cload=0 iload=50u                        | met     | extracted core                                                  | linestep    |
| fullstep_high     | highest VOUT through a 50 uA to 10 mA load step and back                         | 1.2602   | 1.2667   | 1.2886   | V    | ≤ 1.32 V | ff_hot cload=0                                  | met     | extracted core                                                  | fullstep    |
| fullstep_low      | lowest VOUT through a 50 uA to 10 mA load step and back                          | 1.0736   | 1.1045   | 1.1205   | V    | ≥ 1.05 V | ff_hot cload=0                                  | met     | extracted core                                                  | fullstep    |
| startup_time_0pf  | time to VOUT within 3 % after a 10 us supply ramp, 0 pF                          | 3.783    | 5.9838   | 6.4346   | us   | ≤ 20 us  | ss_cold cload=0 iload=10m vdd=3.3               | met     | extracted core                                                  | startup     |
| startup_peak_0pf  | highest VOUT after a 10 us supply ramp, 0 pF                                     | 1.1973   | 1.1983   | 1.1996   | V    | ≤ 1.32 V | ff_hot cload=0 iload=10m vdd=3.3                | met     | extracted core                                                  | startup     |
| startup_fast_peak | highest VOUT after a 1.5 us supply ramp                                          | 1.1996   | 1.3306   | 1.3438   | V    | ≤ 1.32 V | ss_cold cload=200p iload=50u tramp=1.5u vdd=3.3 | unmet   | extracted core                                                  | startup     |
| startup_fast_time | time to VOUT within 3 % after a 1.5 us supply ramp                               | 1.6951   | 5.7433   | 5.7433   | us   | ≤ 20 us  | tt cload=0 iload=50u tramp=1.5u vdd=3.3         | met     | extracted core                                                  | startup     |
| startup_fast_ring | time from the end of a 1.5 us supply ramp to VOUT within 1 % of its final value  | 0.2866   | 5.5033   | 8.1658   | us   | ≤ 5 us   | ss_cold cload=0 iload=50u tramp=1.5u vdd=3.3    | unmet   | extracted core                                                  | startup     |
| fastedge_high     | highest VOUT through a 50 uA to 10 mA load step and back, 300 ns edges           | 1.3546   | 1.359    | 1.3817   | V    | ≤ 1.32 V | ff_hot cload=0 tedge=300n                       | unmet   | extracted core                                                  | fullstep    |
| fastedge_low      | lowest VOUT through a 50 uA to 10 mA load step and back, 300 ns edges            | 0.9958   | 1.0444   | 1.0525   | V    | ≥ 1.05 V | ff_hot cload=0 tedge=300n                       | unmet   | extracted core                                                  | fullstep    |
| fastedge_ring     | time from the end of each 300 ns load edge to VOUT within 1 % of its final value | 1.0144   | 1.4348   | 1.985    | us   | ≤ 5 us   | ff_hot cload=200p tedge=300n                    | met     | extracted core                                                  | fullstep    |
| held_over_margin  | phase margin at PG with the over detector held on                                | -176.2   | -160.8   | 113      | deg  | ≥ 45 deg | ff_hot cload=200p hold_over=3u iload=50u        | unmet   | extracted core                                                  | loop        |
| held_under_margin | phase margin at PG with the under detector held on                               | 2.19     | 2.19     | 105.8    | deg  | ≥ 45 deg | tt cload=200p hold_under=3u iload=50u           | unmet   | extracted core                                                  | loop        |
| late_peak         | highest VOUT when the bias or the reference arrives after the supply             | 1.1955   | 1.2233   | 1.2282   | V    | ≤ 1.32 V | ff_hot iload=10m tbias=30u tref=0               | met     | extracted core                                                  | late        |
| late_low          | lowest VOUT when the bias or the reference arrives after the supply              | 3.86e-06 | 3.86e-06 | 0.06929  | V    | ≥ -0.1 V | tt iload=10m tbias=30u tref=30u                 | met     | extracted core                                                  | late        |
| late_settling     | time to VOUT within 3 % after the later of the bias and the reference            | 0        | 3.4375   | 3.9034   | us   | ≤ 20 us  | ss_cold iload=50u tbias=30u tref=30u            | met     | extracted core                                                  | late        |
| boost_clamp_rest  | clamp current at VFB = VREF, mismatch                                            | 1.26e-06 | 3.18e-04 | 0.215    | uA   | ≤ 2 uA   | ff_hot sample 19                                | met     | transient boost schematic                                       | boost_block |
| boost_tail_rest   | tail boost at VFB = VREF, mismatch                                               | 3.02e-07 | 1.00e-05 | 0.007703 | uA   | ≤ 0.5 uA | ff_hot sample 6                                 | met     | transient boost schematic                                       | boost_block |
| rest_gate_sink    | pass-gate sink of the transient boost at rest, closed loop, mismatch             | 0.001502 | 0.004671 | 2.0103   | nA   | ≤ 50 nA  | ff_hot iload=10m vdd=3.6 sample 13              | met     | extracted core                                                  | rest        |
| rest_tail_boost   | tail boost of the transient boost at rest, closed loop, mismatch                 | 5.03e-04 | 0.0146   | 9.5611   | nA   | ≤ 50 nA  | ff_hot iload=50u vdd=3.6 sample 25              | met     | extracted core                                                  | rest        |
| rest_clamp        | VOUT clamp of the transient boost at rest, closed loop, mismatch                 | 1.24e-06 | 3.99e-04 | 0.2437   | uA   | ≤ 2 uA   | ff_hot iload=50u vdd=3.6 sample 25              | met     | extracted core                                                  | rest        |
| pg_pole_10m       | pass-gate pole at 10 mA, core block runs                                         | 29.61    | 34.47    | 35.2     | MHz  | ≥ 25 MHz | ff_hot                                          | met     | model, extracted core                                           | model       |
<!-- end of own -->

The full-range load step is plotted below at each corner with no load capacitance, the case with the least margin.

![Full-range load step](plots/fullstep.png)

The supply step sequence at 50 uA and 0 pF is plotted below.

![Supply steps](plots/linestep.png)

Start-up from the 10 us supply ramp to 3.3 V at 50 uA and 10 mA, with 200 pF, is plotted below.

![Start-up](plots/startup.png)

The plots are generated by tcl/plots.tcl (`make plots`) from runs of the same benches through `signoff sim`, on the extracted core with the schematic pass device and divider, and each names its corners in its title.

## 7. Stability, supply rejection and load regulation

The loop gain is measured by double injection, broken at VFB for the main loop and at PG for the Miller loop through the follower and the pass device (loop bench). The plot below shows both at the case with the least phase margin over the three corners, three loads and both capacitances.

![Loop gain](plots/loop.png)

Supply rejection at 5 mA, 3.3 V and 200 pF is plotted below at the three corners (psrr bench). Well below the loop's crossing it is |1 + T|. Near 1 MHz the supply feedforward's sensor lags, so the pass device's VSG carries part of the ripple, and the rejection falls short of the stretch row's 20 dB (design notes, section 23). From about 2 MHz to 20 MHz it stays near 0 dB, with a dip to about -2.5 dB near 4 MHz, where VOUT carries slightly more ripple than VIN (plots run).

![PSRR](plots/psrr.png)

VOUT against load current at the two ends of the supply range is plotted below, without mismatch (dc bench).

![VOUT against load](plots/dcload.png)

## 8. Supply current

The quiescent current is given in section 5 (quiescent row, 50 uA load, tt, 3.3 V). At 10 mA the macro draws the ground current below from VIN beyond the load, over 2.5 V and 3.6 V and 30 mismatch samples at each corner (rest bench), of which the held bleed takes about 200 uA. The same bench gives the loop's offset at VFB at 50 uA, which the transient boost's window must clear.

<!-- generated by tcl/datasheet.tcl: ground -->
| Corner  | Ground current at 10 mA (uA) | VFB - VREF at 50 uA (mV) |
|---------|------------------------------|--------------------------|
| ss_cold | 311.4 to 388.9               | -9.2128 to 1.6251        |
| tt      | 328.2 to 390.6               | -7.8693 to 2.2278        |
| ff_hot  | 341.4 to 391.7               | -6.3547 to 3.4328        |
<!-- end of ground -->

## 9. Model

model/kusadaptldo.va is a Verilog-A model of the macro, compiled by OpenVAF and written in continuous time only. Its parameters are fitted at each corner from runs of the extracted core, the pass device and the divider (model bench). The bench then runs the specification's 1 mA to 5 mA load step (2 us edges, 3.3 V, 200 pF) on the model and on the transistors. The table below gives both undershoots, their difference, the model's quiescent current at a 50 uA load and the pass-gate pole at 10 mA from the same fit.

<!-- generated by tcl/datasheet.tcl: model -->
| Corner  | Undershoot, transistors (mV) | Undershoot, model (mV) | Error (%) | Quiescent, model (uA) | PG pole at 10 mA (MHz) |
|---------|------------------------------|------------------------|-----------|-----------------------|------------------------|
| ss_cold | 21.76                        | 23.82                  | 9.46      | 45.05                 | 35.2                   |
| tt      | 25.37                        | 26.1                   | 2.91      | 43.23                 | 34.47                  |
| ff_hot  | 32.61                        | 31.02                  | 4.88      | 44.46                 | 29.61                  |
<!-- end of model -->

The transient boost's window, clamp and gate sink are taken from the boost_block bench at tt and the output devices' sizes, not fitted, and the supply feedforward is not modelled, so the model gives no supply rejection and no supply steps. Long load profiles on the fitted model are recorded in runs/load_profile.txt (`make records`).

## 10. Trim

The divider's lower leg can be set to one of 16 codes from the readout domain, so that each part is trimmed once at test. Above VFB sits one 50 kOhm rhigh unit. Below it sit nine units, a short piece and 15 graded segments, and each code k from 1 to 15 grounds the tap above segment k through an sg13_hv NMOS switch (20/0.45 um). The decode is one-hot, so one switch at most is on and each sees the whole of VOUT as gate drive. The segments grow from 11.3 kOhm at the top to 25.3 kOhm at the bottom, which keeps every step near 0.23 % of VOUT. Code 0 leaves every switch off and gives the lowest VOUT. That is also the divider's state while the register's supply is down. Reset sets code 8.

The register is rtl/ldo_trim.sv, synthesised and routed by the kit's stock OpenROAD flow (`make flow`). It is powered from VOUT, and its 15 sg13g2_buf_1 cells drive the switches. A write shifts four bits into SDI, MSB first, on four rising SCK edges with LOAD low. A fifth rising edge with LOAD high moves the shifted code into the register. RST_N resets both the shift register and the code, asynchronously. The flow times the port at the slow and fast corners with a 5 % derate against the constraints below (flow/ldo_trim.sdc). The figures are the trim_routed and trim_slack rows of the table at the end of this section.

| Parameter                                  | Min | Max | Unit | Notes                                                 |
|--------------------------------------------|-----|-----|------|-------------------------------------------------------|
| SCK frequency                              |     | 10  | MHz  | 0.2 ns of setup uncertainty in the flow               |
| SDI, LOAD and RST_N valid after SCK rises  |     | 40  | ns   | launched by the readout domain on the rising SCK edge |
| SDI, LOAD and RST_N held after SCK rises   | 0   |     | ns   |                                                       |
| Pin levels                                 | 0   | VOUT | V   | from cells powered by VOUT                            |

RST_N must be low from power-up until VOUT is up, and the code must be written again after every power-up. Before RST_N acts, the register can hold any code, and VOUT then lies inside the trim range. The trim_startup bench runs the register's own start-up: first with RST_N low from power-up, then with the reset missed, code 15 written at 15 us and RST_N asserted at 30 us. The startup_code bench powers up with the divider held at code 15. At ss_cold the missed-reset case is not simulated (section 13).

VOUT at each code is listed below, at 1 mA and 200 pF, at each corner's own supply and with no mismatch (trim_steps bench, `make trim`, runs/trim.txt).

| Code | tt (V)  | ss_cold (V) | ff_hot (V) |
|------|---------|-------------|------------|
| 0    | 1.17597 | 1.17451     | 1.17704    |
| 1    | 1.17873 | 1.17727     | 1.17977    |
| 2    | 1.18149 | 1.18002     | 1.18251    |
| 3    | 1.18424 | 1.18278     | 1.18526    |
| 4    | 1.18700 | 1.18553     | 1.18801    |
| 5    | 1.18975 | 1.18828     | 1.19076    |
| 6    | 1.19251 | 1.19103     | 1.19351    |
| 7    | 1.19527 | 1.19378     | 1.19626    |
| 8    | 1.19802 | 1.19654     | 1.19902    |
| 9    | 1.20078 | 1.19929     | 1.20177    |
| 10   | 1.20354 | 1.20204     | 1.20453    |
| 11   | 1.20629 | 1.20479     | 1.20729    |
| 12   | 1.20905 | 1.20754     | 1.21005    |
| 13   | 1.21181 | 1.21029     | 1.21281    |
| 14   | 1.21456 | 1.21303     | 1.21558    |
| 15   | 1.21732 | 1.21578     | 1.21835    |

The step is the rise from the code below. At the three corners every step lies between 0.2264 % and 0.2350 % of VOUT, every code raises VOUT, and the range reaches from 1.83 % to 1.84 % below VOUT at the reset code (code 0) to 1.61 % above it (code 15). The plot below shows VOUT against code.

![VOUT against trim code](plots/trim.png)

`make trim` also trims 30 fixed-seed mismatch samples at tt, 3.3 V, 1 mA and 27 C through the serial port, on the register's own cells (trim bench). Each trimmed part is then powered up again, reset and given its code at -40 C and 2.5 V, and at 125 C and 3.6 V. Untrimmed, the samples lie between -0.736 % and +0.338 % of 1.2 V. Trimmed, each lies within 0.105 %, at codes 7 to 11. Moved to -40 C and 2.5 V, the trimmed parts read -0.195 % to +0.032 %, and moved to 125 C and 3.6 V, -0.055 % to +0.166 %, so at 1 mA a trimmed part stays within 0.2 % of 1.2 V at the ends of the temperature and supply ranges. The trim_accuracy and trim_code_margin rows judge the same search at tt in the signoff run.

The trim's rows, from the run named in section 5, are below.

<!-- generated by tcl/datasheet.tcl: trim -->
| Row                    | Parameter                                                                                        | Min     | Typ     | Max     | Unit  | Limit                | Worst at                                    | Verdict | Source                        | Bench        |
|------------------------|--------------------------------------------------------------------------------------------------|---------|---------|---------|-------|----------------------|---------------------------------------------|---------|-------------------------------|--------------|
| trim_startup_peak      | highest VOUT after a 10 us supply ramp, register on its own cells                                | 1.1983  | 1.1993  | 1.2004  | V     | ≤ 1.32 V             | ff_hot cload=0 late_reset=0 vdd=3.3         | met     | extracted core, trim register | trim_startup |
| trim_late_reset_peak   | highest VOUT with RST_N missed at power-up, code 15 written at 15 us and RST_N asserted at 30 us | 1.2291  | 1.2291  | 1.2324  | V     | ≤ 1.32 V             | ff_hot cload=0 late_reset=1 vdd=3.3         | met     | extracted core, trim register | trim_startup |
| trim_late_reset_vout   | VOUT at the highest code before a late reset                                                     | 1.2174  | 1.2174  | 1.2186  | V     | ≥ 1.164 V, ≤ 1.236 V | ff_hot cload=0 late_reset=1 vdd=3.3         | met     | extracted core, trim register | trim_startup |
| trim_late_reset_return | VOUT after the late reset, at the reset code                                                     | 1.1982  | 1.1982  | 1.1993  | V     | ≥ 1.164 V, ≤ 1.236 V | tt cload=0 late_reset=1 vdd=3.3             | met     | extracted core, trim register | trim_startup |
| trim_top_start_peak    | highest VOUT after a 10 us supply ramp at code 15                                                | 1.2165  | 1.2177  | 1.2194  | V     | ≤ 1.32 V             | ff_hot cload=200p code=15 iload=50u vdd=3.3 | met     | extracted core                | startup_code |
| trim_top_start_time    | time to VOUT within 3 % after a 10 us supply ramp at code 15                                     | 3.6783  | 5.7941  | 6.2626  | us    | ≤ 20 us              | ss_cold cload=0 code=15 iload=10m vdd=3.3   | met     | extracted core                | startup_code |
| trim_write             | VOUT change for a write from code 8 to code 12, 1 mA                                             | 0.9193  | 0.9203  | 0.9203  | %     | ≥ 0.8 %, ≤ 1 %       | tt                                          | met     | extracted core, trim register | function     |
| trim_accuracy          | VOUT error at the chosen code, 3.3 V, 1 mA, 27 C, mismatch                                       | 0.0022  | 0.1143  | 0.1143  | %     | ≤ 0.3 %              | tt sample 25                                | met     | extracted core, trim register | trim         |
| trim_code_margin       | distance of the chosen code from the nearer end, mismatch                                        | 4       | 4       | 7       | codes | ≥ 2 codes            | tt sample 20                                | met     | extracted core, trim register | trim         |
| trim_step              | largest VOUT step between neighbouring codes                                                     | 0.2331  | 0.2347  | 0.235   | %     | ≤ 0.25 %             | ss_cold                                     | met     | extracted core                | trim_steps   |
| trim_monotonic         | smallest VOUT step between neighbouring codes, every one a rise                                  | 0.2264  | 0.2264  | 0.2276  | %     | ≥ 0.1 %              | tt                                          | met     | extracted core                | trim_steps   |
| trim_range_low         | VOUT at code 0 against the reset code                                                            | -1.8411 | -1.8405 | -1.8323 | %     | ≤ -1.5 %             | ff_hot                                      | met     | extracted core                | trim_steps   |
| trim_range_high        | VOUT at code 15 against the reset code                                                           | 1.608   | 1.6102  | 1.6122  | %     | ≥ 1.5 %              | ss_cold                                     | met     | extracted core                | trim_steps   |
| trim_logic             | failed checks of the serial write, load, reset and decode testbench                              | 0       | 0       | 0       |       | ≤ 0                  | tt                                          | met     | RTL                           | trim_logic   |
| trim_reset             | switch outputs unknown after reset from an unknown state                                         | 0       | 0       | 0       |       | ≤ 0                  | tt                                          | met     | RTL                           | trim_reset   |
| trim_routed            | detailed-route violations of the trim logic                                                      | 0       | 0       | 0       |       | ≤ 0                  | tt                                          | met     | routed logic                  | trim_flow    |
| trim_slack             | least setup or hold slack at the slow and fast Liberty corners, 10 MHz SCK, 5 % derate           | 0.126   | 0.126   | 0.126   | ns    | ≥ 0 ns               | tt                                          | met     | routed logic                  | trim_flow    |
<!-- end of trim -->

## 11. Layout

The core is drawn by layout/ldo_core.tcl in batch Magic from the kit's device generators and written to build/gds/ldo_core.gds by `make layout`. The input pair is a common centroid, the mirrors are interdigitated with dummies, and the follower sits in its own n-well tied to PG. The pass device, the divider and the trim register are not drawn. The core's checks and its area are given below (`signoff run signoff/ldo_core.toml`).

<!-- generated by tcl/datasheet.tcl: layout -->
| Check                                                    | Status | Result                                                                              |
|----------------------------------------------------------|--------|-------------------------------------------------------------------------------------|
| DRC                                                      | pass   | no violation                                                                        |
| LVS                                                      | pass   | 66 devices and 7 ports match                                                        |
| PEX                                                      | pass   | 2484 fF and 0 resistors of wiring in build/signoff/ldo_core/netlists/ldo_core.spice |
| VOUT error at 1 mA with the extracted core, every corner | pass   | 0.2879 % at ss_cold, limit ≤ 3 %                                                    |
| area                                                     | -      | 84717 um²                                                                           |
<!-- end of layout -->

The picture below is rendered from build/gds/ldo_core.gds by layout/picture.py (`make picture`).

![Layout of the core](ldo_core_layout.png)

## 12. Verification

Both configurations ended as below in the run named in section 5. Only SIGNOFF PASS is signed off.

<!-- generated by tcl/datasheet.tcl: verdicts -->
| Configuration            | Verdict      |
|--------------------------|--------------|
| signoff/kusadaptldo.toml | SIGNOFF OPEN |
| signoff/ldo_core.toml    | SIGNOFF PASS |
<!-- end of verdicts -->

Each planted fault is a patch that signoff applies to a copy of the project, and the named check must fail on it. The results of that run are below.

<!-- generated by tcl/datasheet.tcl: faults -->
| Fault                 | Configuration            | Status | Result                                                                                                                                                                                                                                                                                 |
|-----------------------|--------------------------|--------|----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| trim_bit_order        | signoff/kusadaptldo.toml | pass   | caught by spec:trim_logic: 28 (at most 0) at tt                                                                                                                                                                                                                                        |
| sense_mirror_halved   | signoff/kusadaptldo.toml | pass   | caught by spec:pg_pole_10m: 19.311 MHz (at least 25) at ff_hot; 3 values from 19.311 to 23.898, 3 outside                                                                                                                                                                              |
| miller_four_units     | signoff/kusadaptldo.toml | pass   | caught by spec:phase_margin: 36.91 deg (at least 45) at ss_cold cload=200p iload=10m; 36 values from 36.91 to 105.26, 9 outside                                                                                                                                                        |
| miller_plates_swapped | signoff/ldo_core.toml    | pass   | caught by lvs:ldo_core: in the layout, port VOUT lacks 1 cap_cmim bottom plate and also has 1 cap_cmim top plate; unmatched nets of the layout: net@(418.355,9.75) (1 cap_cmim bottom plate, 1 rppd end); unmatched nets of the schematic: xcomp/cz (1 cap_cmim top plate, 1 rppd end) |
<!-- end of faults -->

Outside CI, the block benches and the supply and load steps were run at six crossings of the supply, temperature and passive corners (`make crossings`, runs/crossings.txt), and 30 mismatch samples at each row's worst case (`make mismatch`, runs/mismatch.txt), both on the extracted core of the circuit before the divider trim (commits cc84b63 and 9de34e6), whose divider was a fixed string of twelve units. The crossings record now holds the release peak at ss_cold_bcs over 30 samples, 1.3225 V in sample 8 against 1.32 V (open finding E9). The rest rows were run over 200 fixed-seed samples at each corner on the same circuit before the trim (commit 7d50395), at 50 uA and 3.6 V where they read worst (`make yield`, runs/yield.txt), and every sample holds them, with at most 2.90 nA of gate sink, 9.32 nA of tail boost and 0.233 uA of clamp current (ff_hot). The same run gives each detector's distance from its threshold, as the current into its excess node that turns it on with the loop closed. The least is at ss_cold, 0.35 uA for the under detector (1.37 uA on average, 0.33 uA one sigma) and 0.39 uA for the over detector (open finding E10).

## 13. Open items

The items below are not met, not built or not written. Each stands in signoff/pending, which `make check` prints.

<!-- generated by tcl/datasheet.tcl: pending -->
| Item                               | Reason                                                                                                                                                                                                                                                                                                                                                                                                     |
|------------------------------------|------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| own_rule_scripts                   | LU.b and the wide-metal spacing rules are not measured by a script of the project's own; signoff's DRC runs the kit's KLayout decks, which hold both                                                                                                                                                                                                                                                       |
| release_peak_crossing              | open finding E9 of the design review: at the ss_cold_bcs crossing (ss, -40 C, 2.5 V, bcs passives) with 200 pF, the full load step's release peak reaches 1.3225 V in one of 30 mismatch samples, above 1.32 V; the three signed-off corners read 1.2953 V at worst over 30 samples                                                                                                                        |
| under_window_margin                | open finding E10 of the design review, stated with figures: the under detector's window on VFB adds the amplifier's offset to its own; over 200 samples at ss_cold, 50 uA, 3.6 V it stays 1.37 uA from its threshold on average, 0.33 uA one sigma, and 0.35 uA in the worst sample (runs/yield.txt); the offset-free detector of the design notes, section 27, was taken back                             |
| psrr_1meg_stretch                  | stretch row printed unmet: 7.27 dB at ff_hot against 20 dB (psrr bench, extracted core); three recorded attempts (design notes, section 23): a capacitor into EAO gained nothing, a larger fixed sensor bias met it only at 71.7 uA of quiescent current, and a load-tracking sensor bias met it (20.42 dB) but broke the model's agreement (29.95 % at ss_cold) and was taken back                        |
| trim_late_reset_ss_cold            | the start-up with RST_N missed at power-up is not judged at ss_cold: the register's flip-flops power up undecided and ngspice stops at 3.95 us; with the charge tolerance at 0.1 fC one run went through (1.2280 V peak, design notes, section 35), but each late-reset case then takes 17 to 20 minutes, so the setting waits for the macro's next sign-off run; the late-reset rows run at tt and ff_hot |
| kusadaptldo:spec:startup_fast_peak | a 1.5 us supply ramp peaks at 1.3438 V at ss_cold with 200 pF and 50 uA, against 1.32 V; three recorded attempts (design notes, section 27) were taken back, the last at 1.4367 V                                                                                                                                                                                                                          |
| kusadaptldo:spec:startup_fast_ring | VOUT rings down to 1 % in 8.17 us after a 1.5 us ramp at ss_cold, 0 pF and 50 uA, against 5 us; three recorded attempts (design notes, section 27)                                                                                                                                                                                                                                                         |
| kusadaptldo:spec:fastedge_high     | a full-range load release with 300 ns edges peaks at 1.3817 V at ff_hot and 0 pF, against 1.32 V; three recorded attempts (design notes, section 27) reached 1.3303 V on the schematic and 1.3361 V extracted                                                                                                                                                                                              |
| kusadaptldo:spec:fastedge_low      | a full-range load step with 300 ns edges falls to 0.9958 V at ff_hot and 0 pF, against 1.05 V; three recorded attempts (design notes, section 27) reached 1.0302 V on the schematic and 0.9859 V extracted                                                                                                                                                                                                 |
| kusadaptldo:spec:held_over_margin  | with the over detector held on, the loop at PG reads -176.2 deg at ff_hot, 200 pF and 50 uA, against 45 deg; the window detector's gain into the clamp and tail was sized for 1 us edges with no held-on loop run (design notes, section 27)                                                                                                                                                               |
| kusadaptldo:spec:held_under_margin | with the under detector held on, the loop at PG reads 2.19 deg at tt, 200 pF and 50 uA, against 45 deg; attempt 3 of the design notes, section 27, made it unstable at 0 pF                                                                                                                                                                                                                                |
| trim_switch_line_loads             | open finding R4 of the design review: the switch lines and taps carry no estimated wire load; with 20 fF on each switch line the function bench's write at ss_cold stopped ngspice at 62.4 us while SCK was a pulse source (design notes, sections 33 and 35), and that case was not run again with the PWL; the lines' capacitance is left to the drawn macro's extraction                                |
| sense_in_pass_array                | open finding T9 of the design review: the sense finger is still drawn in the core, away from the pass device; the pass device now has 2 um fingers, so a sense finger inside its array matches its neighbours at 1:1000 (design notes, section 34), but the array is not drawn in the macro yet                                                                                                            |
| core_floorplan                     | open finding T10 of the design review: the core's outline is still 84,717 um², with the MIM units apart from the blocks that they serve                                                                                                                                                                                                                                                                    |
| strap_drops                        | open finding P2 of the design review: the 10 mA straps of VIN and VOUT are not drawn, so their drops are in no figure and the divider's top has no Kelvin tap to the VOUT pin                                                                                                                                                                                                                              |
<!-- end of pending -->

The fast-edge rows of section 6 that are missed stay open: with 300 ns load edges the full-range step takes VOUT from 0.9958 V to 1.3817 V at ff_hot and 0 pF, and a 1.5 us supply ramp to 3.3 V at 50 uA peaks at 1.3438 V at ss_cold and 200 pF and takes 8.17 us to ring down to 1 %, while at 10 mA the fast ramp stays at or below 1.2005 V. With either detector of the transient boost held on, the loop at PG reads -176.2 deg (over, ff_hot) and 2.19 deg (under, tt) at 50 uA and 200 pF. Three changes of the boost were tried and taken back (design notes, section 27). The output noise at tt, which excludes the noise of the reference and of its 20 kOhm source resistance (both reach VOUT with the divider's gain of 1.09), is 216.2 nV/rtHz at 1 kHz, 63.4 nV/rtHz at 100 kHz and 27.69 uV rms from 10 Hz to 100 kHz at 1 mA, and 190.2 nV/rtHz, 41.1 nV/rtHz and 21.48 uV rms at 10 mA (make noise, runs/noise.txt, extracted core, with the other corners there). The pass device and the divider are schematic with estimated wire loads, so the drops on the 10 mA straps are not in any figure, and there is no GDS or LEF of the whole macro. Supply dips below 2.5 V are outside the specified range and are not covered. The rows of section 5 run at the trim's reset code, so vout_low and vout_high give the untrimmed spread; what the trim leaves is in section 10.
