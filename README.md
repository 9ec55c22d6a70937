# baikal-drive

baikal-drive is a fully differential ADC input driver in SKY130 for the receive path of a wireline modem. It drives a 1 V differential step into the switched 2 pF sampling capacitors of a 12.5 MS/s converter and holds its output common mode at 0.9 V by multi-path common-mode feedback, whose fast path alone sets the CM loop bandwidth while a slow path through an RC low-pass adds the load current that keeps the amplifier out of any latched state. A self-test sequencer clamps the outputs, releases them and counts clocks until a window comparator sees the common mode back between 0.885 and 0.915 V.

```
 INP --RIN--+-- GP --|> stage 1 --A1P--|> stage 2 --+-- OUTP --> sampling switch, 2 pF
            |          PMOS pair        Cc + Rz      |
           RSH                                       |
            +----------------RF----------------------+
 (INN, GN, A1N, OUTN mirrored)
 loads of A1P, A1N: fast <- VCTL <- error amp <- CM sense (OUTP, OUTN), VCM
                    slow <- RC  <-'
 window comparator (OUTP, OUTN, VCM) -> ABOVE, BELOW -> sequencer -> CLAMP -> clamp to VDD
 bias: constant-gm core (stage 1, CMFB, window) and threshold-referenced branch (stage 2)
```

## Commands

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make signoff` | Installs the Python packages, builds the sequencer for d_cosim, draws the core and runs the whole sign-off, `signoff run signoff/baikal_drive.toml` |
| `make test` | Runs the project's own tests (pytest) and then the whole sign-off, and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

The sign-off tool `signoff` is required and is not part of this project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that fails is listed in `signoff/pending`, with its reason. Besides `signoff`, the project uses ngspice (with d_cosim), Verilator, the SKY130 PDK under `$PDK_ROOT` and Python 3 with numpy and pytest.

## Results

The figures below come from one run of `signoff run signoff/baikal_drive.toml` on the sources of commit 20ac491, all from the schematic (no layout is drawn yet), at the four sign-off corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Sampled error after a 1 V step (%) | at most 0.1 | 0.0002 | 0.0059 | 0.0052 | 0.0012 | met |
| Settling to 0.1 % into the sampling load (ns) | at most 40 | 14.8 | 21.3 | 27.4 | 13.6 | met |
| DM loop phase margin (deg) | at least 55 | 98.7 | 96.6 | 103.3 | 101.0 | met |
| CM loop phase margin (deg) | at least 50 | 89.6 | 87.7 | 89.2 | 90.2 | met |
| Bias start-up, 300 ns after a 1 us ramp (ratio) | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | met |
| Output CM error (mV) | at most 20 | 2.6 | 3.3 | 1.1 | 4.0 | met |
| Output CM error, worst of 30 mismatch samples at tt (mV) | at most 20 | 11.2 | | | | met |
| CM recovery after clamp release (ns) | at most 300 | 119 | 159 | 159 | 119 | met |
| CM recovery after a 1 us supply ramp (ns) | at most 300 | 20 | 100 | 140 | 20 | met |
| THD, 1 Vpp at 0.977 MHz, 64 samples (dBc) | at most -60 | -73.6 | -66.3 | -80.3 | -73.9 | met |
| Power (mW) | at most 8, at tt | 6.21 | | | | met |
| Self-test PASS, sequencer in d_cosim | 1 | 1 | 1 | 1 | 1 | met |
| Input-referred noise at 1 MHz, from .noise (nV/rtHz) | at most 8, stretch | 27.2 | | | | missed |
| Model settling against transistors, model SNDR, logic bench, reset test, flow | | | | | | not built |

The self-test counted 5 cycles at tt, ss_cold and ff_cold and 6 at ss_hot, against a passing count of at most 7. The settled output step was 0.997 V (ff_cold) to 1.021 V (ss_cold). Recovery times are read at the clock edges, so they carry a 40 ns grid. Noise is an estimate from `.noise` with the sampling network in track, because ngspice has no periodic noise analysis. It is dominated by the flicker noise of the first-stage NMOS loads and misses the stretch row.

The design review's own rows, from the same run, all met at every corner: input pair tail Vsd at least 0.15 V (worst 0.18 V at ss_cold), bias block start-up, window threshold error at most 2 mV (worst 0.94 mV), window delay at most 10 ns (worst 6.8 ns), bottom-plate switch resistance at most 300 ohm (worst 83 ohm) and charge per track start at least 1.6 pC (worst 1.67 pC at ff_cold).

What is not built yet is listed in `signoff/pending`, and the verdict is SIGNOFF OPEN.

## Layout

The core (driver_core) is drawn by `layout/driver_core.tcl` in Magic from the kit's device generators, and `make layout` writes it to `build/layout/`. Every device size stands in one table at the top of the script, and the rows are stacked from their computed sizes, so a resize is a one-line edit. The amplifier's rows stand west of a channel of m3 trunks and the CMFB's rows east of it. Each row has its own guard ring, dummies at its ends, and m2 rails for its gates above and its sources and drains below. The input pair and the error pair are common-centroid arrays (ABBA over BAAB), the VBP and VBP2 sources, the split loads with the VCTL diodes and the stage-2 devices are interdigitated, and the divider units are placed so that the upper and lower parts of each divider share one centroid. The compensation capacitors stand west of the amplifier and the CMFB capacitors east of the CMFB, each joined to its trunks on m4. The picture is `doc/driver_core_layout.png` (`make layout-picture`).

`signoff/driver_core.toml` signs off the drawn core alone, and `signoff/baikal_drive.toml` simulates its extracted netlist in every bench. The figures below come from the sources of the commit that added this section.

| Figure | Value | Run |
|---|---|---|
| Size | 224 um by 172 um, 38,468 um2 | `signoff run signoff/driver_core.toml` |
| DRC (KLayout deck and Magic's full rules), LVS | clean, matched | `signoff run signoff/driver_core.toml` |
| Extracted devices | 302 pfet_01v8, 52 nfet_01v8, 52 res_high_po, 6 MIM and 280 wire capacitors; 24 transistors and 10 resistors are dummies | `signoff extract signoff/driver_core.toml driver_core`, 3.3 s |
| Output CM error, core alone on bench bias (mV) | 3.34 (tt), 0.75 (ss_cold), 4.56 (ff_cold) | core bench, extracted |
| DM and CM loop phase margin at tt (deg) | 98.0 and 83.2, against 99.0 and 90.2 on the schematic | stab bench, tt, extracted and schematic |
| CM recovery after clamp release at tt (ns) | 158.9 with PASS in 5 cycles, against 118.9 on the schematic | selftest bench, tt, extracted and schematic |

The extracted core is simulated finger by finger, so its benches take about three times the CPU time of the schematic's: 32 s against 11 s for the stab bench at tt, and 158 s against 52 s for the selftest bench at tt.

## Files

| Folder | Contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file: cgm_bias, driver_core (with its ota and cmfb), window_comp, out_clamp and the analog top baikal_drive |
| `layout/` | the Magic script of the drawn core, its drawing procedures, its make rules and the script of its picture |
| `rtl/` | the self-test sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks of every row, the converter's sampling network, and the scripts that compute figures from the decks' records |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `tests/` | tests of the project's measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review table, design failure notes and the layout picture |
