# baikal-drive

baikal-drive is a fully differential ADC input driver in SKY130 for the receive path of a wireline modem. It drives a 1 V differential step into the switched 2 pF sampling capacitors of a 12.5 MS/s converter and holds its output common mode at 0.9 V by multi-path common-mode feedback, whose fast path alone sets the CM loop bandwidth while a slow path through an RC low-pass adds the load current that keeps the amplifier out of any latched state. A self-test sequencer clamps the outputs, releases them and counts clocks until a window comparator sees the common mode back between 0.885 and 0.915 V. A power-down pin PD stops every branch of the analog top and clears the sequencer, and a pin GAIN selects a second range with a gain of -2.

```
 INP --RIN--+-- GP --|> stage 1 --A1P--|> stage 2 --+-- OUTP --> sampling switch, 2 pF
            |          PMOS pair        Cc + Rz      |
           RSH                                       |
            +----------------RF----------------------+
 (INN, GN, A1N, OUTN mirrored)
 loads of A1P, A1N: fast <- VCTL <- error amp <- CM sense (OUTP, OUTN), VCM
                    slow <- RC  <-'
 window comparator (OUTP, OUTN, VCM) -> ABOVE, BELOW -> sequencer -> CLAMP -> clamp to VDD
 bias: constant-gm core (stage 1, CMFB, window), and for stage 2 a threshold-referenced branch with a constant-gm share
```

## Commands

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make signoff` | Installs the Python packages, builds the sequencer for d_cosim, draws the four blocks of the macro, the macro and the sampling switch, extracts the blocks and runs the whole sign-off of every configuration in `signoff/`, then prints the CPU time of each check and bench |
| `make test` | Runs the project's own tests (pytest) and then the whole sign-off, and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN |

CI runs `.ci/run`, which installs what it needs (Icarus Verilog from Debian where it is missing) and calls `make test`. Other targets run outside CI, as listed below.

| Command | What it does |
|---|---|
| `make crossings` | Runs every bench at six crossings inside the specification's ranges |
| `make thd-sweep` | Runs THD against frequency (1.17 to 5.86 MHz, both ranges) at tt and ss_hot, for the datasheet |
| `make overload` | Runs the recovery of the samples after a 1.6 V differential overload, both ranges, at the four sign-off corners |
| `make thd-nyquist` | Runs THD at 5.86 MHz, both ranges, at ss_cold and ff_cold, where CI does not hold it |
| `make layout`, `make layout-picture` | Draws the four blocks, the macro and the sampling switch in Magic, and writes their pictures to `doc/` |
| `make flow` | Takes the sequencer through the stock OpenROAD flow by hand, in `build/flow` |
| `make plots` | Writes the datasheet's curves from the run folders of `make signoff` and `make thd-sweep` |
| `make model-corners` | Copies the model's parameter files of a sign-off run into `model/corners` |
| `python3 -m model --corner tt` | Prints the model's figures from its parameter file alone, for system studies |

The sign-off tool `signoff` is required and is not part of this project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that fails is listed in `signoff/pending`, with its reason. Besides `signoff`, the project uses ngspice (with d_cosim), Verilator, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (sky130hd), the SKY130 PDK under `$PDK_ROOT` and Python 3 with numpy, scipy, matplotlib and pytest.

The datasheet is `doc/datasheet.rst`.

## Results

The figures below come from the CI run (`.ci/run` with an empty HOME) on a clean clone of commit fc37a68, at the four sign-off corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). Every bench simulates the extracted netlists of all four blocks and of the two sampling switches (each from its layout, with its wire capacitance and its parallel fingers merged) and the rest of the converter's sampling network from the bench's own include. signoff prints every row as judged on the extracted netlists, except the noise stretch row, which it prints "on the schematic". The last column gives the worst corner of the same row in the high range (GAIN high, gain -2), whose own rows are listed further below.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | High range, worst | Status |
|---|---|---|---|---|---|---|---|
| Sampled error after a 1 V step (%) | at most 0.1 | 0.0044 | 0.0119 | 0.0144 | 0.0003 | 0.0232 (ss_cold) | met |
| Settling to 0.1 % into the sampling load (ns) | at most 40 | 21.0 | 28.4 | 31.2 | 14.8 | 31.1 (ss_cold) | met |
| DM loop phase margin (deg) | at least 55 | 88.2 | 88.7 | 90.8 | 88.3 | 90.7 (tt) | met |
| CM loop phase margin (deg) | at least 50 | 70.1 | 71.4 | 70.5 | 68.9 | 70.0 (ff_cold) | met |
| Bias start-up, 300 ns after a 1 us ramp (ratio) | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | | met |
| Output CM error (mV) | at most 20 | 1.69 | 0.25 | 0.07 | 2.92 | 3.66 (ff_cold) | met |
| Output CM error, worst of 30 mismatch samples at tt (mV) | at most 20 | 12.32 | | | | | met |
| CM recovery after clamp release (ns) | at most 300 | 118.9 | 118.8 | 158.8 | 78.9 | | met |
| CM recovery after a 1 us supply ramp (ns) | at most 300 | 19.5 | 99.5 | 139.5 | 19.5 | | met |
| THD, 1 Vpp at 0.977 MHz, 64 samples (dBc) | at most -60 | -78.6 | -73.5 | -77.5 | -76.8 | -70.3 (ss_hot) | met |
| Power (mW) | at most 8, at tt | 7.40 | | | | 7.40 (tt) | met |
| Self-test PASS, sequencer in d_cosim | 1 | 1 | 1 | 1 | 1 | 1 (every corner) | met |
| Input-referred noise at 1 MHz, from .noise (nV/rtHz) | at most 8, stretch | 18.9 | | | | 12.1 (tt) | missed |
| Model 0.1 % settling against transistors (%) | at most 15 | 10.4 | 14.4 | 11.2 | 5.6 | 24.9 (ff_cold), printed | met |
| Model SNDR, 4096 samples with kT/C (dB) | at least 66, stretch | 64.8 | 63.9 | 66.2 | 65.3 | | missed |
| Logic bench failures, 32 cases | 0 | 0 | | | | | met |
| Unknown output bits after reset, Icarus | 0 | 0 | | | | | met |
| Setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | 4.39 | | | | | met |
| Hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.12 | | | | | met |
| Violations after detailed routing | 0 | 0 | | | | | met |

The self-test counted 5 cycles at every corner, against a passing count of at most 7. The settled output step was 1.004 V (ff_cold) to 1.021 V (ss_cold) in the low range and 1.000 V to 1.024 V in the high range. The settle bench takes the step's final value from an operating point at the stepped input, so a slow tail of any time constant counts against the band. It compares the output with that value up to 0.5 ns before CLK falls, because the opening of the top-plate switches moves the outputs in every cycle, which no operating point does. It also prints the gap between the transient's late value and that operating point (at most 0.039 % of the step, at ss_cold in the high range). Recovery times are read at the clock edges, so they carry a 40 ns grid. The ramp recovery at ss_cold (139.5 ns) is inside the design's own budget of 220 ns. It was 99.5 ns before the delayed hold of the bias start-up node was added, whose switch adds capacitance on that node (doc/failure_start_undershoot.rst). With the bias drawn, the wire capacitance of that node (14.5 fF) also made the ramp recovery at ss_hot 99.5 ns, against 19.5 ns on the bias schematic. Noise is an estimate from `.noise` with the sampling network in track, because ngspice has no periodic noise analysis. It misses the stretch row, and signoff/pending gives the reason. The logic, reset and flow rows come from command benches with no transistor corner, and signoff lists them at tt.

The stage-2 bias now mixes a constant-gm share into its threshold-referenced current, so the stage-2 NMOS keeps at least 0.42 mA at the crest of a 1 Vpp output at every corner, and THD at 5.86 MHz is -66.3 dBc (low range) and -63.5 dBc (high range) at ss_hot, the worst corner (doc/failure_thd_nyquist.rst). Power at tt rose from 6.60 to 7.31 mW with it, and to 7.40 mW with the window comparator's inverter feedback of the drawn block (doc/failure_window_comp_layout.rst). With the higher stage-2 current the transistor step no longer overshoots, and at ss_hot it settled in 13.7 ns against 30.3 ns before (CI run of commit 11bb3be). The sampling switch now turns on slowly at track start, so that the top plates stay within 34 mV of VDD, and the step settles in 28.4 ns at ss_hot and 31.2 ns at ss_cold (section on the sampling switch below). The model keeps its small-signal landing. With the former switch it missed at tt (22.9 %) and ss_hot (77.9 %, CI run of commit 11bb3be), where the transistor step landed faster than the small-signal loop allows because the reset sampling capacitors met the outputs 1.5 ns after the step. With the slow switch the transistor step lands later than the model's, by 5.6 % (ff_cold) to 14.4 % (ss_hot), so the row is met at every corner and has left `signoff/pending`. The agreement comes from the switch's late turn-on, not from a better model. Five model structures were tried before, one record each (doc/failure_model_ff_cold_attempt_1.rst to _5.rst), and the locked limits still name them (doc/failure_model_ff_cold.rst). In the high range, which no row holds, the model's settling differs by 24.9 % at ff_cold. The model's SNDR is set by the driver's sampled noise.

The project's own rows, from the same run, all met at every corner where they are held. They are listed below.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Input pair tail Vsd (V) | at least 0.15 | 0.211 | ss_cold |
| CM loop gain at 10 Hz (dB) | at least 20 | 34.8 | ss_cold |
| Window threshold error, nominal (mV) | at most 2 | 1.38 | ss_cold |
| Window delay on a 0.5 mV/ns ramp (ns) | at most 10 | 8.74 | ss_cold |
| Window threshold error, 30 mismatch samples (mV) | at most 5 | 3.91 | tt |
| Upper window threshold, highest of 30 samples (mV) | at most 920 | 917.4 | tt |
| Lower window threshold, lowest of 30 samples (mV) | at least 880 | 882.4 | tt |
| Bottom-plate switch resistance 7 ns into the track (ohm) | at most 300 | 84.5 | ss_hot |
| Charge per track start (pC) | at least 1.6 | 1.71 | ff_cold |
| Bias block start-up (ratio) | 0.95 to 1.05 | 1.00 | every corner |
| Output CM error at ff, 1.62 V, 125 C (mV) | at most 20 | 3.86 | ff_cold crossing |
| Ramp recovery at ff, 1.62 V, 125 C (ns) | at most 300 | 19.5 | ff_cold crossing |
| Self-test PASS at ff, 1.62 V, 125 C | 1 | 1 | ff_cold crossing |
| Supply current after 1 us in power-down (uA) | at most 1, at tt | 0.044 | tt |
| Output CM within 20 mV after PD falls (ns) | at most 300 | 259.5 | ss_hot, ss_cold |
| Bias 300 ns after PD falls, over its value before PD (ratio) | 0.95 to 1.05 | 1.00 | every corner |
| Lowest level of the bias start-up node after PD falls (V) | at least -0.3 | -0.044 | ss_hot |
| Output CM within 20 mV after PD falls, PD raised during a supply ramp (ns) | at most 300 | 279.5 | ss_hot, ss_cold |
| Self-test PASS, test started 300 ns after PD falls | 1 | 1 | every corner |
| Wake recovery at ff, 1.62 V, 125 C (ns) | at most 300 | 179.5 | ff_cold crossing |
| Gain ratio, high over low range, at 1 MHz | 1.94 to 2.06 | 1.9926 to 2.0066 | ff_cold, ss_cold |
| High range: output CM within 20 mV after GAIN rises, during a tone (ns) | at most 300 | 39.5 | every corner |
| High range: output CM within 20 mV after GAIN falls, during a tone (ns) | at most 300 | 39.5 | every corner |
| THD at 5.86 MHz, 1 Vpp, 32 samples, low range (dBc) | at most -60, at tt and ss_hot | -66.3 | ss_hot |
| THD at 5.86 MHz, 1 Vpp, 32 samples, high range (dBc) | at most -60, at tt and ss_hot | -63.5 | ss_hot |
| Stage-2 NMOS current at the +0.25 V crest, low range (mA) | at least 0.3 | 0.446 | ss_cold |
| Stage-2 NMOS current at the +0.25 V crest, high range (mA) | at least 0.3 | 0.423 | ss_cold |
| Sampling switch on-resistance, IN 0.4 to 1.4 V, largest (ohm) | at most 100 | 86.6 | ss_hot |
| THD of the sampling switches alone, 5.47 MHz, 16 samples (dBc) | at most -70 | -95.2 | tt |
| Switch device stress (V) | at most 1.95, at tt, ss_hot, ss_cold | 1.838 | tt |
| Switch device stress at 1.98 V (V) | at most 2.03, at ff_cold | 2.024 | ff_cold |
| Switch junction forward bias (V) | at most 0.3 | 0.209 | ff_cold |
| Switch junction forward bias over the supply ramp, from 1.2 V (V) | at most 0.3 | 0.124 | ss_cold |
| Top plate above VDD, whole circuit, low range (V) | at most 0.15 | 0.028 | ss_hot |
| Top plate above VDD, whole circuit, high range (V) | at most 0.15 | 0.034 | ff_cold |

The rows near Nyquist are held at tt and ss_hot only, because their two records cost about 3 CPU-minutes a corner and the run stands past its 90 CPU-minute aim. `make thd-nyquist` printed -69.5 and -67.3 dBc at ss_cold and -72.6 and -69.7 dBc at ff_cold (commit 5284413, extracted core with the other blocks on their schematics, and the converter's former switch), and every crossing met -60 dBc (doc/crossings.rst). The stab bench also prints the low-frequency DM loop gain (34.6 dB at ss_hot to 38.3 dB at ss_cold), the DM loop gain at 5.86 MHz (18.8 to 24.3 dB in the low range and 16.2 to 21.7 dB in the high range) and the slow-path pole (3.6 MHz at ss_hot to 5.2 MHz at ff_cold). Its track cases join the sampling capacitors to the outputs directly, because an operating point cannot charge the switches' bootstrap, which had left them off at ss_cold (doc/failure_stab_track_load.rst). The input resistance a side is 956 ohm in the low range and 453 ohm in the high range at tt (808 to 1130 and 380 to 540 ohm over the corners), and the high range's input-referred noise at 1 MHz is 12.1 nV/rtHz at tt (an estimate from `.noise`). The range-change rows are read at the clock edges during a tone, and with the converter clock stopped the common mode moved by 15.4 mV at most after a change (gain bench). The power-down current is 0.039 to 0.123 uA at the four corners and 1.28 uA at ff, 1.62 V, 125 C, all of it leakage, and the wake bench prints it for each block. The window comparator draws 0.96 uA of it at that crossing, against 0.35 uA before its output inverters were widened and their feedback switches added (CI run of commit b04a06a). The row holds 1 uA at tt only. The wake is slowest at the slow corners, where the CMFB's reference tap takes a kick as the error amplifier's tail starts and returns with a time constant near 40 ns (doc/failure_wake_overshoot.rst), and the drawn bias's start-up node adds one more clock edge there. Every planted fault was caught: the slow path off by recover_clamp (998.9 ns), the Miller capacitors a tenth of their size by pm_dm (8.0 deg at ff_cold), the swapped input pair unit and the swapped reference tap of the window comparator by LVS, the PASS that ignores the clamp check by the logic bench (4 failing cases), the start-up held off after PD falls by wake_recovery (659.5 ns, the whole record), the leg switches on the complement of GAIN by gain_ratio (0.498 to 0.502) and the bootstrap capacitor's lower plate on VSS by switch_on_resistance (4583 to 8517 ohm).

The run took 110.6 CPU-minutes by the sampled table that `make signoff` prints, and 20.7 minutes on 8 cores. That misses the aim of 90 CPU-minutes, and stays well under the 240 that a 2-core machine allows in CI's 120 minutes. The aim stands in `signoff/pending`. The sampled table moves from run to run: the CI runs of commits 161236e and ce6171c, which printed the same figures, read 108.2 and 99.5 CPU-minutes, and before the sampling switch the CI runs of commits 11bb3be, 134091e, ffc5691 and c8f2c6d read 102.6, 97.7, 91.8 and 97.1. The cm, selftest, selftest_wake, powerup and wake_ramp benches take 200 ps steps, which read the same figures as 100 ps steps at ss_cold and ss_hot (cm at tt and on two mismatch samples, within 0.01 mV). The thd and thd_nyq records keep 100 ps steps, because 200 ps moved their THD by 0.8 to 1.1 dB at tt, and the wake bench keeps them for its power-down current, which 200 ps moved by up to 7 %. The table is restated below, in CPU-minutes.

| Check or bench | CPU-min | Check or bench | CPU-min |
|---|---|---|---|
| thd | 29.13 | switch_thd | 2.62 |
| cm (30 mismatch samples) | 14.66 | settle | 2.54 |
| selftest_wake | 8.01 | stab | 2.32 |
| thd_nyq | 6.81 | gain | 2.07 |
| model | 5.84 | switch_stress | 1.53 |
| wake | 5.53 | flow | 1.04 |
| selftest | 4.86 | switch, op, switch_ron, bias, noise | 1.13 |
| powerup | 3.23 | faults of baikal_drive | 11.60 |
| window (30 mismatch samples) | 2.93 | baikal_drive_macro (DRC, LVS, LEF, row) | 0.64 |
| wake_ramp | 2.89 | the five block configurations | 1.13 |

The records near Nyquist (thd_nyq) cost 6.81 CPU-minutes at tt and ss_hot. Each bench was also run at six crossings inside the specification's ranges with every block extracted and the converter's former switch (`make crossings`, commit 134091e), and the results are recorded in doc/crossings.rst. Every configuration, baikal_drive included, ends in SIGNOFF PASS. The two stretch rows that are missed (noise and model SNDR) and the project's own open items are listed in `signoff/pending`. The sampling switch has not been run at the crossings, and the overload and THD-near-Nyquist runs outside CI were not repeated with it.

## Layout

Every analog block is drawn by its own Magic script in `layout/`, on the drawing procedures of `layout/draw.tcl` and the kit's device generators, and `make layout` writes the cells to `build/layout/`. Each script keeps its device sizes in one table at its top and stacks its rows from their computed sizes, so a resize is a one-line edit. Every row has its own guard ring, dummies at its ends where the row allows them, and m2 rails for its gates above and its sources and drains below, and the rails meet m3 trunks in a routing channel. The generated cells of a block carry its name, so the blocks share one build folder.

| Block | Script | Matching |
|---|---|---|
| driver_core | `layout/driver_core.tcl` | input and error pairs common-centroid (ABBA over BAAB); VBP and VBP2 sources, split loads with the VCTL diodes and the stage-2 devices interdigitated; divider units placed so that the upper and lower parts of each divider share one centroid; compensation capacitors west of the amplifier, CMFB capacitors east of the CMFB |
| cgm_bias | `layout/cgm_bias.tcl` | XMN1 centred between the four units of XMN2, and XMP1 beside XMP2, with dummies at both row ends; XMT3 centred among the eight threshold-referenced XMN4 units, the constant-gm share and the five VBP2 diode fingers in rows of their own; XRCORE and XRTHR as unit arrays with dummies; the loop capacitor beside LOOP |
| window_comp | `layout/window_comp.tcl` | each input pair as 8 fingers in ABBA over BAAB rows with dummies; load resistors and resistor tails side by side with dummies; the 60-unit sense string with its legs and the 62-unit reference string as one unit array each, dummies at both ends; the reference capacitors beside their taps |
| out_clamp | `layout/out_clamp.tcl` | the OUTP side west and the OUTN side east of the channel, mirrored, each output's gates beside its port on 2 um trunks; the inverter split between the sides beside CLAMP |

Each leaf brings every port to its north edge as an m3 stub. The macro baikal_drive is drawn by `layout/baikal_drive.tcl`, which places the leaves in one row with their north edges aligned (out_clamp, driver_core, cgm_bias and window_comp from west to east) and joins them in a channel north of them. One table in the script lists each net with the leaf ports that it joins. Each net has an m4 track in the channel, and every leaf port runs straight up in m3 to its net's track. VDD and VSS have 4 um tracks across the whole macro, OUTP and OUTN 1.5 um tracks, and every pin of `cells/baikal_drive.spice` is labelled on its track at the macro's west edge. The loop-break pairs of the core (FBP and GP, FBN and GN, VCTL_OUT and VCTL_IN) are joined there. Magic writes the macro's LEF to `build/layout/baikal_drive.lef`.

The sequencer stays a separate hard block from its OpenROAD flow (`make flow`, sky130hd, 80 um by 80 um). The level above joins the sequencer's CLAMP output to the macro's CLAMP pin and the macro's ABOVE and BELOW to the sequencer's inputs, and drives PD into both. The sequencer's CLK is the converter clock, and both blocks share VDD and VSS.

Each leaf has a configuration of its own in `signoff/` (DRC, LVS and one row on the block alone), and `signoff/baikal_drive_macro.toml` signs off the macro (DRC, LVS against `cells/baikal_drive.spice` with the leaves' files, the LEF check and one row on its flat extraction). `signoff/baikal_drive.toml` lists the leaves only and simulates their extracted netlists in every bench. Magic's extraction writes every finger as a device of its own, which made the benches about three times slower than the schematic's, so `make extracted` merges each group of parallel fingers into one device of nf fingers with its junction areas summed (`tools/merge_fingers.py`). Every wire capacitor is kept, and resistor units are never merged, because each unit's end resistance sets the window comparator's thresholds. The merge is exact at tt, but away from tt the kit's continuous models do not treat a device of nf fingers as the sum of its fingers. The merged bias gives 1.0 to 1.6 % more or less VBP2 consumer current than the finger-by-finger extraction at the sign-off corners, and 6.5 % less at sf, 1.62 V, -40 C, which stands open in `signoff/pending` (doc/design_review.rst, D6). The figures below come from the same run as the results above.

The sizes, the extraction and the block rows of that run are given below. Every configuration passed DRC (the KLayout deck and Magic's full rules) and LVS, and the macro passed the LEF check.

| Cell | Size (um) | Area (um2) | Extracted devices | After merging | Wire capacitance (fF) |
|---|---|---|---|---|---|
| driver_core | 251 by 244 | 61,185 | 342 pfet, 102 nfet, 56 res_high_po, 6 MIM | 24 transistors, 32 dummy fingers left out | 2,813 |
| cgm_bias | 87 by 173 | 15,052 | 38 pfet, 47 nfet, 14 res_high_po, 2 MIM | 29 transistors, 35 dummy fingers left out | 554 |
| window_comp | 252 by 291 | 73,293 | 65 pfet, 169 nfet, 161 res_high_po, 2 MIM | 40 transistors, 45 dummy fingers left out | 1,654 |
| out_clamp | 35 by 48 | 1,675 | 28 pfet, 14 nfet | 8 transistors, 10 dummy fingers left out | 214 |
| baikal_drive (macro) | 643 by 323 | 207,980 | the four cells, flat | not merged | |
| sample_switch | 60 by 56 | 3,376 | 18 pfet, 39 nfet, 7 res_high_po, 7 MIM | 24 transistors, 28 dummy fingers left out | 245 |

Each block's own row is given in the following table, from its extracted netlist at tt, ss_cold and ff_cold.

| Configuration | Row | Limit | tt | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `signoff/driver_core.toml` | Output CM error, core alone on bench bias (mV) | at most 20 | 1.67 | 2.13 | 2.55 |
| `signoff/cgm_bias.toml` | Bias 300 ns after a 1 us ramp, block alone (ratio) | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 |
| `signoff/window_comp.toml` | Lower threshold error, block alone on a diode bias (mV) | at most 2 | 0.81 | 0.68 | 1.09 |
| `signoff/out_clamp.toml` | Output below VDD with the clamp on, at the feedback current (mV) | at most 40 | 28.8 | 29.3 | 29.9 |
| `signoff/baikal_drive_macro.toml` | Output CM error of the flat macro on its own bias (mV) | at most 20 | 1.92 | 1.56 | 2.65 |
| `signoff/sample_switch.toml` | On-resistance of the switch alone, IN 0.4 to 1.4 V, largest (ohm) | at most 100 | 51.5 | 59.5 | 31.5 |

The clamp's drop is read on a capacitance-only extraction. The rails, vias and trunks of its output path add an estimated 5 to 10 mV at 1.5 mA, which the eight output gates a side leave room for. Each planted fault of the blocks was caught: the swapped input pair unit of the core and the swapped reference tap of the window comparator by LVS. The start-up fault of cgm_bias is planted in its schematic and layout script alike, and the sign-off configuration catches it (above).

The pictures are `doc/*_layout.png` (`make layout-picture`).

## Sampling switch

The converter samples each driver output through `cells/sample_switch.spice`, one bootstrapped bottom-plate switch a side, which `benches/adc_load.inc` places twice beside the converter's sampling capacitors, top-plate switches and phase logic. Its ports are VDD, VSS, IN (a driver output), BOT (the bottom plate), T (track), RST (the bottom-plate reset) and HOLD, which keeps the switch open and is driven by CLAMP in every whole-circuit bench. Two cascodes share the lifted gate, so every device stays within its rating with IN anywhere from VSS to VDD. The gate rises through a weak PMOS, so the bottom plate follows it at 0.3 to 0.7 V/ns at track start, and the converter's 120 um top-plate switches hold the top plates within 34 mV of VDD. It is drawn by `layout/sample_switch.tcl` (60 by 56 um, IN at the west edge, BOT at the east edge, the floating n-well of the charging and lifting PMOS in its own guard ring), and `signoff/sample_switch.toml` signs it off with DRC, LVS, its LEF and the on-resistance row on the switch alone. It is not a part of the macro. Its rows are in the table of project rows above, and the datasheet (section 13) gives its stress table and its on-resistance against IN.

The device stress and the junction forward bias are read by `benches/stress.py` from an ngspice raw file and the run's netlist: every gate-source, gate-drain and drain-source voltage of every MOS of both switches and of the top-plate switches, and every source, drain and n-well junction. In the CI run of commit fc37a68 (extracted switch) the largest stress is 2.024 V at ff_cold (against VDD + 0.05 V) and 1.838 V at tt, and the largest forward bias 0.209 V, on the floating well at IN = VSS. The switch's slow start costs the driver's step some of its track phase: it settles in 28.4 ns at ss_hot and 31.2 ns at ss_cold, against 13.7 and 25.4 ns with the converter's former switch (CI run of commit 11bb3be). The ramp's peak junction bias, before the converter's clock runs, is 0.525 V at ss_cold, and from VDD = 1.2 V on it is 0.124 V at most. The switch draws 4.2 to 5.0 uA at 12.5 MS/s.

The switch's benches took 4.92 CPU-minutes of the CI run (switch_thd 2.62, switch_stress 1.53, switch 0.61 and switch_ron 0.16), and its own configuration and planted fault 0.57.

## Files

| Folder | Contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file: cgm_bias, driver_core (with its ota and cmfb), window_comp, out_clamp, the analog top baikal_drive and the converter's sampling switch sample_switch |
| `layout/` | the Magic scripts of the four blocks, of the macro and of the sampling switch, their drawing procedures, their make rules and the script of their pictures |
| `tools/` | the merge of parallel fingers in the extracted blocks, and the CPU time of the sign-off runs |
| `model/` | the Python model of the driver and its parameter files by corner; the fits that make them are in `benches/model_fit.py` |
| `flow/` | the OpenROAD flow set-up, constraints and script of the sequencer |
| `crossings/` | the configuration of the crossings |
| `characterization/` | the configuration of the runs outside CI for the datasheet: THD against frequency, overload recovery and THD near Nyquist at the cold corners |
| `rtl/` | the self-test sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks of every row, the converter's sampling network, the scripts that compute figures from the decks' records (the device stress and junction bias of the switches in `benches/stress.py`), the model's parameter decks and its bench, and the sequencer's SystemVerilog benches |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `tests/` | tests of the project's measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots (`doc/plots/plots.py`), design review table, crossing results, design notes, design failure notes and the layout picture |
