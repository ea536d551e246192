# kusadaptldo

kusadaptldo is a capacitor-less low-dropout regulator hard macro on IHP SG13G2. It supplies 1.2 V at 50 uA to 10 mA to the sg13_lv readout domain of a sensor chip, from a 2.5 V to 3.6 V supply, over -40 C to 125 C, with 0 pF to 200 pF on its output and no external capacitor. Every device is an sg13_hv transistor or a kit passive.

The pass gate is driven by a PMOS source follower whose pull-up current follows the load. A sense PMOS at 1/1000 of the pass width copies the pass current, and mirrors add that copy to the follower's pull-up and to the error amplifier's tail. The pass-gate pole and the loop bandwidth therefore rise with load, while the standby current stays near 43 uA (iq bench, tt). A Miller capacitor with a small nulling resistor from the amplifier output to VOUT makes the amplifier output the dominant pole at every load. A class-AB sensor on a 5 pF capacitor pushes about Cc x dVIN/dt into or out of the amplifier output, so the pass gate follows supply steps in both directions and VOUT rises at most 3.03 mV above its settled value on the specification's 10 us supply ramp at the three corners (startup bench, extracted core, ss_cold, 50 uA, 200 pF). Faster ramps at light load overshoot further (datasheet, section 13, the fast-ramp row startup_fast_peak). A replica of the error pair watches VFB. Outside a window of 15 mV to 31 mV at VFB, by corner (boost_block bench, runs/crossings.txt), it raises the amplifier's tail, and it either clamps VOUT or pulls the pass gate down, so a load step from 50 uA to 10 mA or back with 1 us edges keeps VOUT between 1.07 V and 1.29 V at every corner (fullstep bench, extracted core). Inside the window it carries only its bias, so the loop's small-signal response is that of the amplifier. A bleed of 2 % of the load, held for about 1.6 us, keeps the pass device out of deep weak inversion just after a load release.

The datasheet, doc/datasheet.md, gives the operating conditions, every row with its least, typical and greatest figure, its source and the run that made it, the transients, the main curves and the core's area.

## 1. Block diagram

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

## 2. Ports

The macro has nine ports. The four trim pins belong to the readout domain and must be driven from cells powered by VOUT, so that no pin is high while VOUT is down (a pin driven high then feeds VOUT through the cells' protection diodes).

| Port  | Direction | Range                 | Notes                                                   |
|-------|-----------|-----------------------|---------------------------------------------------------|
| VIN   | supply    | 2.5 V to 3.6 V        | bulk of every PMOS but the follower, whose well is PG   |
| VSS   | ground    | 0 V                   | substrate                                               |
| VOUT  | output    | 1.2 V, 50 uA to 10 mA | 0 pF to 200 pF on chip; also the trim register's supply |
| VREF  | input     | 1.1 V                 | from the reference through 20 kOhm, gate load only      |
| IBIAS | input     | 2 uA into the pin     | drawn by an NMOS diode, from the chip's PMOS bias mirror |
| SCK   | input     | 0 to VOUT             | trim serial clock, 10 MHz at most, data taken on the rising edge |
| SDI   | input     | 0 to VOUT             | trim serial data, MSB first                             |
| LOAD  | input     | 0 to VOUT             | high on the fifth rising SCK edge moves the shifted code into the register |
| RST_N | input     | 0 to VOUT             | asynchronous reset to code 8, active low; must be held low from power-up until VOUT is up |

The trim code is lost when VOUT goes down and must be written again after every power-up. Until RST_N has acted the register holds an unknown code, which can set VOUT anywhere in the trim range, 1.83 % to 1.84 % below and 1.61 % above VOUT at the reset code (trim_steps bench at the three corners).

## 3. Blocks

Each block is one hand-written SPICE subcircuit in spice/, with the reason for each size beside the device. The first six blocks form the core, which is drawn (section 5) and simulated as its extraction. The pass device and the divider stay schematic with estimated wire loads on PG and VOUT. The trim register is synthesised from rtl/ldo_trim.sv and placed and routed by the stock OpenROAD flow, and its routed netlist is simulated on the kit's standard-cell transistors wherever it acts (function, trim_startup and trim benches). The other benches hold its fifteen switch-driver cells with their inputs tied to the reset code (spice/ldo_trim_hold.spice).

| Block              | File                               | Contents                                                                                     |
|--------------------|------------------------------------|----------------------------------------------------------------------------------------------|
| error amplifier    | spice/ldo_error_amp.spice          | NMOS pair, PMOS mirror, fixed and load-tracking tails                                        |
| buffer             | spice/ldo_buffer.spice             | PMOS source follower in its own well at PG, PMOS pull-up                                     |
| adaptive bias      | spice/ldo_adaptive_bias.spice      | IBIAS diode, minimum leg, cascoded sense PMOS, mirrors into NSENSE and PBIAS, held bleed on VOUT |
| compensation       | spice/ldo_compensation.spice       | rppd Rz in series with cap_cmim Cc, top plate on the Rz side                                 |
| supply feedforward | spice/ldo_supply_feedforward.spice | 5 pF sense MIM, class-AB rise and fall sensors, gain-2 mirrors into EAO, a half copy into PG |
| transient boost    | spice/ldo_transient_boost.spice    | replica error pair as a window detector, tail boost, VOUT clamp, pass-gate sink, VOUT floor, 1 pF across the pass device |
| pass device        | spice/ldo_pass.spice               | 2000 um of sg13_hv_pmos as five rows of 200 fingers of 2 um, the sense device's width        |
| divider            | spice/ldo_divider.spice            | rhigh, 1 um wide: one unit above VFB, nine units and 16 graded segments below, 15 sg13_hv tap-to-VSS switches |
| trim register      | spice/ldo_trim.spice               | 4-bit serial register and one-hot decoder on the kit's cells, generated from the routed netlist by tcl/logic_spice.tcl |
| trim drivers held  | spice/ldo_trim_hold.spice          | the register's 15 sg13g2_buf_1 switch drivers, inputs tied to code 8                          |
| core               | spice/ldo_core.spice               | the six core blocks                                                                          |
| top                | spice/kusadaptldo.spice            | core, pass device, divider and trim register (kusadaptldo), or held drivers (kusadaptldo_held) |

## 4. Results

The table below gives the worst figure of each row of the specification over the three corners (tt at 3.3 V and 27 C, ss_cold at 2.5 V and -40 C with wcs passives, ff_hot at 3.6 V and 125 C with bcs passives) and the conditions that each row names. The tables of this section are generated by tcl/datasheet.tcl (`make datasheet`) from the same signoff run as the datasheet (section 5 there), which names it and gives the least, typical and greatest figure of each row. The core is simulated as its extraction from the drawn layout (capacitance only, `make layout`), with the pass device and the divider schematic and their estimated wire loads, so signoff prints these rows as "met on the schematic". A source other than "extracted core" names the block schematics that a bench simulates. The model_undershoot row compares the Verilog-A model with the transistors (section 6).

<!-- generated by tcl/datasheet.tcl: spec_short -->
| Row              | Limit                | Worst figure     | Where                        | Source                        |
|------------------|----------------------|------------------|------------------------------|-------------------------------|
| function_typical | ≤ 3 %                | 0.1652 %         | tt                           | extracted core, trim register |
| function_corners | ≤ 3 %                | 0.2879 %         | ss_cold                      | extracted core, trim register |
| vout_low         | ≥ 1.164 V            | 1.1897 V         | ss_cold vdd=2.5 sample 23    | extracted core                |
| vout_high        | ≤ 1.236 V            | 1.2037 V         | ff_hot vdd=3.6 sample 5      | extracted core                |
| load_regulation  | ≤ 20 mV              | 1.4375 mV        | ss_cold vdd=2.5              | extracted core                |
| phase_margin     | ≥ 45 deg             | 59 deg           | ss_cold cload=200p iload=10m | extracted core                |
| undershoot       | ≤ 150 mV             | 32.61 mV         | ff_hot vdd=3.3               | extracted core                |
| settling         | ≤ 5 us               | 1.57 us          | ff_hot vdd=3.3               | extracted core                |
| psrr_10k         | ≥ 40 dB              | 62.6 dB          | ss_cold vdd=3.3              | extracted core                |
| psrr_1meg        | ≥ 20 dB              | 6.9488 dB, unmet | ff_hot vdd=3.3               | extracted core                |
| startup_time     | ≤ 20 us              | 6.4261 us        | ss_cold iload=10m vdd=3.3    | extracted core                |
| startup_peak     | ≤ 1.32 V             | 1.2003 V         | ss_cold iload=50u vdd=3.3    | extracted core                |
| quiescent        | ≤ 50 uA              | 42.7 uA          | tt                           | extracted core                |
| vout_2v3         | ≥ 1.164 V, ≤ 1.236 V | 1.1959 V         | ss_cold vdd=2.3              | extracted core                |
| model_undershoot | ≤ 20 %               | 9.46 %           | ss_cold                      | model, extracted core         |
<!-- end of spec_short -->

Rows of the project's own guard the transients between the specification's rows, from the same run. The ramp_feed bench holds EAO at 1.6 V and ramps VIN at 0.33 V/us. The linestep bench steps VIN from 2.5 V to 3.6 V, back and up again with 1.1 us edges, at 50 uA, 1 mA and 10 mA with 0 pF and 200 pF. The fullstep bench steps the load from 50 uA to 10 mA and back with 1 us edges, at 0 pF and 200 pF. The late bench holds IBIAS or VREF off for 30 us after the supply ramp, at 50 uA and 10 mA. The boost_block bench sweeps VFB about VREF over 30 mismatch samples, and the rest bench reads the boost's outputs and the ground current at the closed loop's operating point over 30 samples, both at each corner. The model bench takes the pass-gate pole at 10 mA from the follower's transconductance in its runs of the extracted core and the gate's capacitance at 1 mA. The pole must stay ten times above the main loop's 0 dB crossing at 10 mA, which is 2.3 MHz at most (loop bench).

<!-- generated by tcl/datasheet.tcl: own_short -->
| Row                    | Limit                | Worst figure      | Where                                           | Source                                                          |
|------------------------|----------------------|-------------------|-------------------------------------------------|-----------------------------------------------------------------|
| ramp_feedforward       | ≥ 2.5 uA             | 3.1013 uA         | ff_hot                                          | error amplifier, adaptive bias and supply feedforward schematic |
| feedforward_off        | ≤ 20 nA              | 0.001598 nA       | ff_hot                                          | error amplifier, adaptive bias and supply feedforward schematic |
| linestep_high          | ≤ 1.32 V             | 1.2848 V          | ff_hot cload=0 iload=50u                        | extracted core                                                  |
| linestep_low           | ≥ 1.05 V             | 1.1036 V          | ff_hot cload=0 iload=50u                        | extracted core                                                  |
| fullstep_high          | ≤ 1.32 V             | 1.2886 V          | ff_hot cload=0                                  | extracted core                                                  |
| fullstep_low           | ≥ 1.05 V             | 1.0736 V          | ff_hot cload=0                                  | extracted core                                                  |
| startup_time_0pf       | ≤ 20 us              | 6.4346 us         | ss_cold cload=0 iload=10m vdd=3.3               | extracted core                                                  |
| startup_peak_0pf       | ≤ 1.32 V             | 1.1996 V          | ff_hot cload=0 iload=10m vdd=3.3                | extracted core                                                  |
| startup_fast_peak      | ≤ 1.32 V             | 1.3438 V, unmet   | ss_cold cload=200p iload=50u tramp=1.5u vdd=3.3 | extracted core                                                  |
| startup_fast_time      | ≤ 20 us              | 5.7433 us         | tt cload=0 iload=50u tramp=1.5u vdd=3.3         | extracted core                                                  |
| startup_fast_ring      | ≤ 5 us               | 8.1658 us, unmet  | ss_cold cload=0 iload=50u tramp=1.5u vdd=3.3    | extracted core                                                  |
| fastedge_high          | ≤ 1.32 V             | 1.3817 V, unmet   | ff_hot cload=0 tedge=300n                       | extracted core                                                  |
| fastedge_low           | ≥ 1.05 V             | 0.9958 V, unmet   | ff_hot cload=0 tedge=300n                       | extracted core                                                  |
| fastedge_ring          | ≤ 5 us               | 1.985 us          | ff_hot cload=200p tedge=300n                    | extracted core                                                  |
| held_over_margin       | ≥ 45 deg             | -176.2 deg, unmet | ff_hot cload=200p hold_over=3u iload=50u        | extracted core                                                  |
| held_under_margin      | ≥ 45 deg             | 2.19 deg, unmet   | tt cload=200p hold_under=3u iload=50u           | extracted core                                                  |
| late_peak              | ≤ 1.32 V             | 1.2282 V          | ff_hot iload=10m tbias=30u tref=0               | extracted core                                                  |
| late_low               | ≥ -0.1 V             | 3.86e-06 V        | tt iload=10m tbias=30u tref=30u                 | extracted core                                                  |
| late_settling          | ≤ 20 us              | 3.9034 us         | ss_cold iload=50u tbias=30u tref=30u            | extracted core                                                  |
| boost_clamp_rest       | ≤ 2 uA               | 0.215 uA          | ff_hot sample 19                                | transient boost schematic                                       |
| boost_tail_rest        | ≤ 0.5 uA             | 0.007703 uA       | ff_hot sample 6                                 | transient boost schematic                                       |
| rest_gate_sink         | ≤ 50 nA              | 2.0103 nA         | ff_hot iload=10m vdd=3.6 sample 13              | extracted core                                                  |
| rest_tail_boost        | ≤ 50 nA              | 9.5611 nA         | ff_hot iload=50u vdd=3.6 sample 25              | extracted core                                                  |
| rest_clamp             | ≤ 2 uA               | 0.2437 uA         | ff_hot iload=50u vdd=3.6 sample 25              | extracted core                                                  |
| pg_pole_10m            | ≥ 25 MHz             | 29.61 MHz         | ff_hot                                          | model, extracted core                                           |
| trim_startup_peak      | ≤ 1.32 V             | 1.2004 V          | ff_hot cload=0 late_reset=0 vdd=3.3             | extracted core, trim register                                   |
| trim_late_reset_peak   | ≤ 1.32 V             | 1.2324 V          | ff_hot cload=0 late_reset=1 vdd=3.3             | extracted core, trim register                                   |
| trim_late_reset_vout   | ≥ 1.164 V, ≤ 1.236 V | 1.2186 V          | ff_hot cload=0 late_reset=1 vdd=3.3             | extracted core, trim register                                   |
| trim_late_reset_return | ≥ 1.164 V, ≤ 1.236 V | 1.1982 V          | tt cload=0 late_reset=1 vdd=3.3                 | extracted core, trim register                                   |
| trim_top_start_peak    | ≤ 1.32 V             | 1.2194 V          | ff_hot cload=200p code=15 iload=50u vdd=3.3     | extracted core                                                  |
| trim_top_start_time    | ≤ 20 us              | 6.2626 us         | ss_cold cload=0 code=15 iload=10m vdd=3.3       | extracted core                                                  |
| trim_write             | ≥ 0.8 %, ≤ 1 %       | 0.9203 %          | tt                                              | extracted core, trim register                                   |
| trim_accuracy          | ≤ 0.3 %              | 0.1143 %          | tt sample 25                                    | extracted core, trim register                                   |
| trim_code_margin       | ≥ 2 codes            | 4 codes           | tt sample 20                                    | extracted core, trim register                                   |
| trim_step              | ≤ 0.25 %             | 0.235 %           | ss_cold                                         | extracted core                                                  |
| trim_monotonic         | ≥ 0.1 %              | 0.2264 %          | tt                                              | extracted core                                                  |
| trim_range_low         | ≤ -1.5 %             | -1.8323 %         | ff_hot                                          | extracted core                                                  |
| trim_range_high        | ≥ 1.5 %              | 1.608 %           | ss_cold                                         | extracted core                                                  |
| trim_logic             | ≤ 0                  | 0                 | tt                                              | RTL                                                             |
| trim_reset             | ≤ 0                  | 0                 | tt                                              | RTL                                                             |
| trim_routed            | ≤ 0                  | 0                 | tt                                              | routed logic                                                    |
| trim_slack             | ≥ 0 ns               | 0.126 ns          | tt                                              | routed logic                                                    |
<!-- end of own_short -->

The own rows for faster edges are not all met. With 300 ns load edges the full-range step reads 0.9958 V to 1.3817 V at ff_hot and 0 pF, and a 1.5 us supply ramp at 50 uA peaks at 1.3438 V at ss_cold and 200 pF and rings down to 1 % in 8.17 us (signoff run, extracted core). With either detector of the transient boost held on, the loop at PG has too little margin at 50 uA. These rows stay in signoff/pending with three recorded attempts (design notes, section 27).

At 10 mA the macro draws 325 uA to 414 uA from VIN beyond the load, over the three corners, 2.5 V and 3.6 V and 30 mismatch samples (rest bench), and the held bleed, twenty sense currents, takes about 200 uA of it. Supply dips below 2.5 V are outside the specified range and are not covered. A dip from 3.3 V to 1.6 V and back at 1 V/us lets VOUT reach about 1.33 V at ss_cold on the way back, because the loop winds up in dropout (design review, finding B5; run on the schematic before the core was drawn).

The first extraction moved the loop's margin from 60.9 deg to 56.6 deg and the full load step's lowest VOUT from 1.072 V to 1.061 V. After changes to the layout and the transient boost they read 58.4 deg and 1.074 V, and the quiescent current rose from 39.3 uA to 42.9 uA; the design notes (sections 16 to 21) and the design review (section 7) give the causes and the changes. Two findings stay open there (E9 and E10): at the ss_cold_bcs crossing with 200 pF the release peak reaches 1.3225 V in one of 30 mismatch samples, above the 1.32 V limit, and the under detector's window at ss_cold has a thin margin against the amplifier's offset.

The crossings of the supply, temperature and passive corners (`make crossings`, runs/crossings.txt) and 30 mismatch samples at each row's worst case (`make mismatch`, runs/mismatch.txt) are run outside CI and committed, both with the extracted core, on the circuit before the divider trim; they are not run again on the trimmed divider yet. At the crossings the supply steps stay between 1.091 V and 1.302 V (ss_hot_low, 50 uA, 0 pF) and the load step between 1.066 V (ss_hot_low, 0 pF) and 1.302 V (ss_cold_bcs, 200 pF). Over 30 mismatch samples at those crossings (signoff sim of the crossings configuration with `--samples 30`, not recorded in runs/) the supply steps stay between 1.0834 V and 1.3053 V and the load step's lowest VOUT between 1.0591 V and 1.0708 V. The load step's highest VOUT at ss_cold_bcs and 200 pF reaches 1.3225 V in one of 30 samples, the open finding above, which runs/crossings.txt records against both of the step's limits. At each row's worst case, 30 samples keep every row met: the phase margin at least 57.7 deg, the load step between 1.0668 V and 1.2953 V and the supply steps between 1.0966 V and 1.2878 V (runs/mismatch.txt). The rest rows hold in each of 200 samples at every corner, at 50 uA and 3.6 V where they read worst, with at most 2.90 nA of gate sink, 9.32 nA of tail boost and 0.233 uA of clamp current, all at ff_hot (`make yield`, runs/yield.txt).

The 1 MHz supply rejection is printed unmet. Near the loop's crossing it is set by |1 + T| and by the lag of the supply feedforward's sensor, and the design notes (section 23) record three attempts at it, one of which met it on the extracted core but broke the model's agreement. The rows and parts that are not built yet stand in signoff/pending, which `make check` prints.

## 5. Layout

The core is drawn by layout/ldo_core.tcl, a Magic script run in batch by `make layout`, which places the kit's generators (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd, rhigh) for this core and wires them, then adds the resistor marker layers with layout/resistor_layers.py and writes build/gds/ldo_core.gds. The blocks stand side by side, each in its own cell with its nets on Metal4 trunks, and their port trunks rise into a channel of Metal5 tracks above them, where the core's ports VIN, VSS, VOUT, PG, VREF, VFB and IBIAS are labelled. The input pair is a common centroid in two rows (D A B D over D B A D, D a dummy), the mirror load stands on the pair's axis with dummies, the tail and sense mirrors are interdigitated with dummies, the transient boost's replica pair is cross-coupled between dummies, and the follower sits in its own n-well tied to PG.

The core's outline is 84,717 um² (ldo_core.area_um2, `signoff run signoff/ldo_core.toml`), of which the MIM units take about 11,700 um². DRC is clean and LVS matches in the same run. The design notes (section 15) give the widths of the wide nets and their reasons, and the placement of the capacitors.

The picture below is rendered from build/gds/ldo_core.gds by layout/picture.py (`make picture`); it is generated, and committed with its generator.

![Layout of the core](doc/ldo_core_layout.png)

## 6. Model

model/kusadaptldo.va is a Verilog-A model of the macro with its five ports, compiled by OpenVAF (`make model`, build/kusadaptldo.osdi). It is written in continuous time only. Its equations are those of the circuit: the pass device as an EKV current, the divider, the error amplifier as a tanh-limited transconductance with its output conductance, Miller capacitor and nulling resistor, the buffer as a pull-up against a follower that sinks exponentially, and the load tracking, which adds to the amplifier's gm and output conductance, the follower's transconductance, the pull-up, the core's supply current and the held bleed in proportion to the pass current after a lag of about 15 ns. The transient boost's window detectors are in the model with values from the boost_block bench at tt and the output devices' sizes, not fitted. The supply feedforward is left out, so the model does not give supply rejection or supply steps.

The model bench (`tclsh tcl/model_bench.tcl`, a command bench of signoff/kusadaptldo.toml) fits the parameters at each corner's process and temperature from ngspice runs of the extracted core, the pass device and the divider in model/. It fits once at 3.3 V, the supply of the agreement's load step, and again at the corner's own supply where that differs (2.5 V at ss_cold, 3.6 V at ff_hot), for the pass-gate pole row and the long records. The pass device is swept in VSG with VOUT held at 1.2 V, which gives the EKV fit (worst current error 1.8 % from 50 uA to 10 mA at tt, model bench) and the gate's capacitances. The core is run at six loads from 50 uA to 10 mA with PG held at the pass device's VSG for that load and VFB servoed. Those runs give the amplifier's gain and pole from VFB to EAO, the follower's transconductance into the held gate, the core's own admittance at PG, the Miller divider from VOUT to EAO, the pull-up with the follower turned off, and the core's supply and output currents. The amplifier's, the buffer's and the supply currents' parameters are straight lines in the pass current, fitted over the six loads, and the follower's level shift goes with its square root. The Miller capacitor takes the design's 9.6 pF, and the fit scales the amplifier's gm with it, since only their ratio enters the loop. The bench then runs the locked row's 1 mA to 5 mA load step (2 us edges, 3.3 V, 200 pF) on the model and on the transistors with the extracted core, and prints both undershoots and their difference. Its fit and measurements are in tcl/model.tcl, which the tcltest cases in tests/model.test cover.

The table below gives the agreement at each corner (signoff run, model bench).

| Corner  | Undershoot, transistors | Undershoot, model | Error  |
|---------|-------------------------|-------------------|--------|
| tt      | 25.44 mV                | 26.25 mV          | 3.2 %  |
| ss_cold | 22.12 mV                | 24.17 mV          | 9.3 %  |
| ff_hot  | 32.41 mV                | 30.89 mV          | 4.7 %  |

The fitted model's quiescent current at a 50 uA load reads 43.2 uA at tt (model bench), against 42.7 uA on the transistors (iq bench), both in the signoff run named in the datasheet (section 5 there).

`make records` fits the model at each corner and its own supply with the same bench and runs two 11 ms load profiles on it at the corner's supply and temperature, with 0 pF and 200 pF: ten 10 mA bursts of 200 us from a 50 uA idle, one every 1 ms with 1 us edges, and a sweep from 50 uA to 10 mA in 5 ms and back. runs/load_profile.txt records each run's peak, lowest VOUT, time-averaged error and time outside 1.2 V +-3 %. In the bursts the model stays between 1.0894 V and 1.3042 V (both at ff_hot, 0 pF), and leaves the +-3 % window for 19 us to 25 us in all over the ten bursts, about 1 us at each edge. The sweep stays inside the window at every corner. On the same edges the transistors reach 1.074 V at ff_hot and 0 pF (fullstep bench), so the model's boost, taken from the boost_block bench and not fitted, reads the full-range step's undershoot about 15 mV short.

## 7. Usage

The tools below must be on the path: ngspice 45 with the kit's OSDI models, OpenVAF, tclsh 8.6 with tcllib, GNU make, Magic, netgen, KLayout, gnuplot, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME (/opt/orfs/flow by default), a Python with KLayout's module (PYTHON_EXE, or a venv that setup.sh makes in .venv), and `signoff`, the project's sign-off command, which the project needs and does not provide. Only a last line of SIGNOFF PASS from `signoff run` is signed off. The IHP SG13G2 kit must be under PDK_ROOT (/opt/pdk by default). Set-up takes two commands in a new clone, run as root so that setup.sh can install the missing Debian packages. It stops with a message when OpenVAF or OpenROAD, which Debian does not package, the flow scripts, signoff or the kit is missing.

```
bash setup.sh                           # Debian packages, Python with KLayout's module, tool checks
make layout model                       # the drawn core and the compiled model
```

The targets below cover the rest.

```
make                                    # every bench of the whole circuit at tt
make sim BENCH=loop CORNER=ss_cold      # one bench at one corner
make layout                             # the drawn core, written to build/gds/ldo_core.gds
make picture                            # the layout picture, doc/ldo_core_layout.png
make model                              # the Verilog-A model, compiled to build/kusadaptldo.osdi
make check                              # the layout, the measurement tests, then signoff run on each configuration
make datasheet                          # signoff run on each configuration, then the tables of doc/datasheet.md and section 4
make plots                              # the datasheet's plots, doc/plots/*.png
make records                            # long load profiles on the fitted model, written to runs/load_profile.txt
make review                             # design-review runs, written to runs/review.txt
make crossings                          # block benches, supply and load steps at the crossings, written to runs/crossings.txt
make mismatch                           # 30 mismatch samples at each row's worst case, written to runs/mismatch.txt
make noise                              # output noise at each corner, 1 mA and 10 mA, written to runs/noise.txt
make yield                              # the rest bench over 200 mismatch samples at each corner, written to runs/yield.txt
make logic                              # the trim logic's Icarus testbenches, written to build/logic/
make flow                               # the trim logic through the stock OpenROAD flow, then spice/ldo_trim.spice
make trim                               # VOUT against trim code at each corner and 30 trimmed samples, written to runs/trim.txt
```

`make check` is the test command that CI runs. It draws the core, runs the tcltest cases of the raw-file reader, the loop-gain and load-step measurements, the model's measurements, the reader of signoff's tables and the parser of signoff sim's lines, then `signoff run` on every configuration in signoff/, and prints signoff/pending. Each planted fault is a patch in tests/faults/ whose first lines say that it is a deliberate test bug; signoff applies it to a copy of the project and requires the named check to fail. In signoff/ldo_core.toml the Miller capacitor is drawn with its plates swapped, which LVS must find. In signoff/kusadaptldo.toml the Miller capacitor is drawn and netlisted as four units in place of nine, which the phase_margin row must find, and the sense mirror's pull-up reference is drawn and netlisted with half its units. The model's fit turns that slip into a lower pass-gate pole at 10 mA, 19.3 MHz to 23.9 MHz over the corners (signoff run), which the pg_pole_10m row must find. The load step's undershoot barely moves under it, so the model_undershoot row would not. The trim logic's shift register is filled from the wrong end, so a code loads with its bits reversed, which the trim_logic row must find (28 failed checks in a scratch copy). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list, and the macro is then not signed off. After signoff, `make check` compares the generated tables of doc/datasheet.md and of section 4 with the run that it has just made, and fails when they differ, so a change to the circuit or a bench must come with `make datasheet`. In the run named in the datasheet (section 5 there), signoff/ldo_core.toml ends in SIGNOFF PASS and signoff/kusadaptldo.toml in SIGNOFF OPEN: the fast-edge and held-detector rows that are missed stand in signoff/pending, with the stretch row psrr_1meg and the open findings.

## 8. Checks not written here

The specification asks for a script of the project's own that measures two of the kit's rules, the substrate-tie distance of LU.b and the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR). That script is not written. signoff's DRC runs the kit's KLayout decks, which hold both rules, and the project writes no second copy of a check that signoff makes. The item stands in signoff/pending.

## 9. Repository

| Path        | Contents                                                               |
|-------------|------------------------------------------------------------------------|
| spice/      | the blocks, the core and the top level                                 |
| rtl/        | the trim logic and its Icarus testbenches                              |
| flow/       | the trim logic's OpenROAD flow settings, constraints and hooks         |
| layout/     | the core's Magic script, the resistor-layer and picture scripts        |
| benches/    | one ngspice deck per bench, and one per block with its next stage as load |
| model/      | the Verilog-A model and the decks of its fit, load step and load profiles |
| tcl/        | the raw-file reader, the loop-gain, load-step and model measurements, the reader of signoff's tables, and the scripts behind the make targets |
| tests/      | tcltest cases, with inputs written here in tests/cases/, and the planted faults in tests/faults/ |
| signoff/    | the configurations, the locked limits and the pending list             |
| doc/        | the datasheet with its plots, the design review table, the design notes and the layout picture |
| runs/       | recorded results of runs outside CI: the corner crossings with their configuration, mismatch, the rest rows' yield, review runs, output noise and the model's load profiles |
| setup.sh    | installs the Debian packages and a Python with KLayout's module, and checks the other tools |
