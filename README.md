# baikal-drive

baikal-drive is a fully differential ADC input driver in SKY130 for the receive path of a wireline modem. It drives a 1 V differential step into the switched 2 pF sampling capacitors of a 12.5 MS/s converter and holds its output common mode at 0.9 V by multi-path common-mode feedback, whose fast path alone sets the CM loop bandwidth while a slow path through an RC low-pass adds the load current that keeps the amplifier out of any latched state. A self-test sequencer clamps the outputs, releases them and counts clocks until a window comparator sees the common mode back within 20 mV of 0.9 V.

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
| `make signoff` | Installs the Python packages, builds the sequencer for d_cosim and runs the whole sign-off, `signoff run signoff/baikal_drive.toml` |
| `make test` | Runs the project's own tests (pytest) and then the whole sign-off, and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

The sign-off tool `signoff` is required and is not part of this project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that fails is listed in `signoff/pending`, with its reason. Besides `signoff`, the project uses ngspice (with d_cosim), Verilator, the SKY130 PDK under `$PDK_ROOT` and Python 3 with numpy and pytest.

## Results

RESULTS_TABLE

## Files

| Folder | Contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file: cgm_bias, ota, cmfb, driver_core, window_comp, out_clamp and the analog top baikal_drive |
| `rtl/` | the self-test sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks of every row, the converter's sampling network, and the scripts that compute figures from the decks' records |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | tests of the project's measurement scripts, with their inputs in `tests/cases/` |
| `doc/` | design review table and design failure notes |
