=====================
Design review results
=====================

1. Scope
========

The plan was reviewed from the specification and the plan alone, before any
circuit was designed. Each finding below was a failing case worked through
the plan, and each was fixed in the plan before design started. A second
reading of the plan later added case S1. The table gives the case, its
severity, the fix and the test or run that covers it. A run named as a CI
bench or row is part of ``signoff run signoff/baikal_drive.toml`` at the
four sign-off corners. The rows named review_* are the project's own rows
in signoff/baikal_drive.toml.

2. Findings
===========

The findings are listed in the order in which they were raised.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Summing nodes at 0.61 V leave the PMOS pair's tail out of saturation
       at ss_cold, where \|Vgs1\| nears 1 V.
     - high
     - RSH from each summing node to VSS. The summing nodes now sit at
       0.40 V (RSH = RF), lower than the 0.44 V of the plan, because the
       L = 0.2 pair needs \|Vgs1\| of 1.04 V at ss_cold (schematic, ``op``
       bench).
     - Row review_tail_headroom (``op`` bench, tail Vsd at rest and at the
       crest, every corner), and the settle and thd rows at ss_cold.
   * - R2
     - Constant-gm current falls to about 0.55 of typical at ss_cold, so the
       stage-2 NMOS cuts off at the +0.25 V crest.
     - high
     - Stage-2 sources from the threshold-referenced branch of cgm_bias,
       which tracks the poly feedback resistors.
     - Rows pm_dm and pm_cm (``stab`` bench, at rest and at the crest,
       track and hold loads) and the thd row at ss_cold.
   * - R3
     - A transmission gate passing 0.9 V measures about 78 kohm at
       ss_cold, so the sampling capacitors see an undefined resistance.
     - high
     - PMOS top-plate switches to VDD, bootstrapped NMOS bottom-plate
       switches, bottom plates to VSS in hold.
     - Rows review_switch_650, review_switch_900 and review_switch_1150
       (``switch`` bench, every corner, ss_cold included).
   * - R4
     - A gain of 0.9375 made the benches test less than the specification.
     - medium
     - RIN + 50 ohm = RF, amplitudes stated at the outputs, step from
       -0.5 V to +0.5 V differential.
     - ``settle`` prints the settled output step (vstep_out_v).
   * - R5
     - A single pair into an inverter moves its threshold by 4 to 10 mV
       with corner.
     - medium
     - Each window comparator has preamplifiers and a gain stage after its
       pair, with resistor-ratio thresholds.
     - Row review_window_threshold (``window`` bench, all four crossings,
       every corner).
   * - R6
     - With every NMOS load under CM control and no pull-up, a high-rail
       state leaves the first-stage outputs charging at nA.
     - high
     - Fixed I2 of 30 uA into each first-stage output. The loads at full
       steer sink twice their nominal current.
     - Rows recover_clamp and recover_ramp at every corner. The planted
       slow-path fault is not built yet (signoff/pending).
   * - R7
     - The clamp fights stage 2 and may not reach the latched state, and a
       dead clamp passes at once.
     - medium
     - CLAMP also pulls A1P and A1N to VSS. PASS needs ABOVE during the
       clamp.
     - ``selftest`` prints both outputs at release. The dead-clamp case of
       the logic bench is not built yet (signoff/pending).
   * - R8
     - A count of 7 leaves 20 ns of margin against a slow comparator.
     - medium
     - Analog recovery budgeted at 220 ns, comparator delay under 10 ns
       at ss_cold.
     - ``selftest`` prints count beside t_recover_ns at every corner, and
       row review_window_delay holds the comparator delay.
   * - R9
     - The SNR budget left out the driver's own sampled noise.
     - medium
     - The model adds the driver's noise and prints noise and distortion
       apart.
     - Not built yet: the model is listed in signoff/pending.
   * - R10
     - CI time near its aim with the mismatch run.
     - medium
     - The cm bench stays at 1 us. The converter load times its top-plate
       reset with one RC stage in place of a 36-cell delay chain, which
       took six times the CPU time of the whole bench.
     - The CI log gives the time of each check.
   * - S1
     - The converter load kept its charge through hold, so the track-start
       kick never happened and the driver supplied no net charge.
     - high
     - After the held value is read, the top plates are reset to VDD while
       the bottom plates are still at VSS, so every track start draws
       2 pF times the output voltage.
     - Row review_track_charge (``switch`` bench, charge drawn over one
       track phase with a static 0.9 V input, at least 1.6 pC).

3. Review of the first landing
==============================

The first circuit on transistors was read as netlists and waveforms, its
benches were run at the four sign-off corners and at five crossings inside
the specification's ranges, and the window comparator was run with 30
mismatch samples. The cases below were found there (L1 to L6), in a
reading of the plan for the drawn core (L7 to L11), in the first
crossing run on the drawn core (L12 and L13), and in the sequencer's logic
bench (L14). Every repair was made
before the core was drawn. Runs named as rows are part of ``signoff run
signoff/baikal_drive.toml``, which simulates the extracted core with the
other blocks on the schematic. The crossings are ``make crossings``
(crossings/crossings.toml), recorded in doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - CM error of 29.3 mV at ff, 1.62 V, 125 C with low passives. The
       first-stage loads needed a Vgs of 1.0 V there, which put the error
       pair in triode under ETAIL.
     - high
     - Loads at W = 48, L = 2 (W/L 24) and VCTL diodes scaled with them, so
       VCTL sits at 0.81 V there (doc/failure_cm_error_triode.rst).
     - Rows crossing_cm_offset, crossing_recover_ramp and crossing_selftest
       (``cm``, ``powerup`` and ``selftest`` benches at ff_cold with
       1.62 V and 125 C, one run each).
   * - L2
     - Window thresholds spread by about 12 mV (one sigma) under mismatch,
       and in one sample the window never opened.
     - high
     - NMOS input pairs (W = 30, L = 1.4) on divided levels near 60/62 of
       the common mode, and thresholds at 0.915 and 0.885 V
       (doc/failure_window_mismatch.rst).
     - Rows window_threshold_mismatch (5 mV), window_upper_mismatch
       (920 mV) and window_lower_mismatch (880 mV), ``window`` bench with
       30 samples at tt.
   * - L3
     - DM loop gain of 28 to 40 dB, and THD with 3 dB of margin at ff,
       1.62 V, 125 C.
     - medium
     - Input pair at W = 360, L = 0.22 and loads at L = 2. The gain rose by
       2 to 4 dB only, because a longer pair leaves the tail less than
       0.15 V at ss_cold (doc/failure_pair_length.rst).
     - ``stab`` prints dm_lf_gain_db at every corner. Row thd and the
       ``thd`` bench at the crossings.
   * - L4
     - 27.2 nV/rtHz at 1 MHz, mostly flicker noise of the first-stage NMOS
       loads.
     - medium
     - Loads at L = 2, recorded as an attempt on the noise stretch row
       (doc/failure_load_noise.rst).
     - Stretch row noise (``noise`` bench at tt), printed as missed, with
       its reason in signoff/pending.
   * - L5
     - The open CM loop has a right-half-plane pole, so its stability needs
       the CMFB's low-frequency gain above one.
     - medium
     - None needed in the circuit. The margin is explained by the Nyquist
       criterion with one open-loop pole in the right half plane
       (doc/cm_loop_nyquist.rst).
     - Row review_cm_lf_gain (``stab.cm_lf_gain_db`` at least 20 dB, every
       corner, and at the crossings).
   * - L6
     - Shorting the Miller nulling resistors leaves the DM phase margin at
       74 degrees, so that planted fault is caught by no row.
     - medium
     - The slow-path fault stays on the clamp recovery. The compensation
       slip planted instead draws the Miller capacitors 11.5 um a side
       instead of 36.2, which moves the model's GBW from 212 to 1438 MHz at
       tt (``signoff sim`` of the model bench on a patched copy, extracted
       core).
     - Faults tests/faults/slow_path_off.patch (row recover_clamp, 998.9 ns)
       and tests/faults/miller_cap_small.patch (row pm_dm, 8.4 to
       16.5 degrees), the reference run of doc/datasheet.rst.
   * - L7
     - The drawn leaf's schematic lacked its subcircuits, and the wire
       estimates are ideal elements that LVS refuses.
     - high
     - cells/driver_core.spice holds ota and cmfb, without wire estimates.
     - ``signoff run signoff/driver_core.toml`` (LVS).
   * - L8
     - A schematic fault inside the drawn core is no longer simulated.
     - high
     - Both circuit faults patch cells/driver_core.spice and
       layout/driver_core.tcl alike, and their build redraws and extracts
       the core. VCS, which the stab and model benches probe, is labelled
       in the core's top cell.
     - Faults slow_path_off and miller_cap_small in
       signoff/baikal_drive.toml, which fail recover_clamp and pm_dm.
   * - L9
     - CI time against a machine with 2 cores.
     - high
     - The benches simulate the extraction with its parallel fingers merged
       into devices of nf fingers (tools/merge_fingers.py), which cut the
       CPU time of a bench to about a third
       (doc/failure_extraction_cpu.rst).
     - The CI log prints CPU-minutes by check and bench
       (tools/cpu_time.py). The CI run on a clean clone of commit d029a15,
       with the model bench, the logic and flow benches and all four
       faults, took 47.1 sampled CPU-minutes and about 10 minutes on 8
       cores.
   * - L10
     - Larger comparator pairs slow the window past its 10 ns delay.
     - high
     - Sense legs of 11 kohm and a reference string of 62 units of
       2.8 kohm, with the NMOS pairs.
     - Row review_window_delay (``window`` bench, every corner).
   * - L11
     - Larger loads slow the slow path.
     - medium
     - The slow RC is cut to 25 kohm with the same 0.45 pF. The slow-path
       pole reads 3.4 to 5.2 MHz on the extracted core, against a CM
       crossover of 19 to 35 MHz (``stab`` bench, commit 8f25de0,
       doc/failure_slow_path_pole.rst).
     - ``stab`` prints slow_pole_mhz, and ``selftest`` (row recover_clamp)
       runs at every corner and at the crossings.
   * - L12
     - Ramp recovery of 299.5 ns at sf, 1.62 V, -40 C and 259.5 ns at
       ss_cold, on the extracted core. The stage-2 bias came up 90 ns after
       stage 1, and the CMFB wound up meanwhile.
     - high
     - The VBP2 output branch of cgm_bias carries 100 uA instead of 20 uA,
       with the stage-2 current unchanged. Recovery is 99.5 ns at ss_cold
       and at sf_lowv_cold (doc/failure_ramp_recovery.rst).
     - Row recover_ramp (``powerup`` bench, every corner). The process
       cannot be set by ``at``, so sf_lowv_cold runs in ``make crossings``.
   * - L13
     - Stage-1 tail Vsd of 0.136 V at sf, 1.62 V, -40 C, and a CM loop gain
       of 23.95 dB there, on the extracted core.
     - high
     - Input pair at W = 720, L = 0.22. The tail keeps 0.171 V there and
       the CM loop gain is 30.2 dB (doc/failure_tail_headroom_sf.rst).
     - Rows review_tail_headroom and review_cm_lf_gain at every corner,
       and at the crossings.
   * - L14
     - A part with a dead clamp passed the self-test when its CM was still
       above the window as TEST arrived, because the clamp check took
       ABOVE samples from before CLAMP rose.
     - high
     - The clamp check takes only the third and fourth clamp clocks
       (doc/failure_clamp_check.rst).
     - Row logic_bench (32 cases, among them the dead clamp with the CM
       above the window until the clamp), and the fault
       tests/faults/pass_ignores_clamp.patch.

4. Review of the power-down plan
================================

The plan for the power-down mode and the drawing of the other blocks was
read against the landed circuit, with short operating-point runs on copies
of the cells. The cases below were found there (P1 to P5). Figures named
as ``wake`` come from that bench at the four sign-off corners and at ff,
1.62 V, 125 C (``signoff sim`` on the sources of commit 5e2b89e, extracted
core, the other blocks on the schematic), and the CI run named in the
README gave the same figures. The wake itself was found sound.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With VBN at VSS the window comparator's second preamplifiers, on
       resistor tails, conduct about 104 uA at tt with their gates lifted
       to VDD.
     - high
     - PD reaches window_comp. Each resistor tail has a series NMOS switch
       (W = 4, L = 0.15) on PD_B, the mirror gates are held at their rails
       and the gain nodes at VDD (doc/failure_window_pd_gain_node.rst).
       window_comp draws 0.011 to 0.042 uA in power-down.
     - Row pd_current at tt, with the current of each block printed by the
       ``wake`` bench at every corner. Rows review_window_threshold and
       review_window_delay at every corner, with the switches in place.
   * - P2
     - Cutting XMT2 alone leaves LOOP near 0.72 V, and XMN4 keeps sinking
       54 to 91 uA from VBP2.
     - high
     - In power-down LOOP is pulled to VSS and TSTART to VDD. The bias
       block draws 0.007 to 0.015 uA in power-down.
     - Row pd_current, and rows wake_recovery and wake_bias at every
       corner, entered from operation.
   * - P3
     - The start-up pull-up XMS1 has its gate on VSS, so the switch that
       holds START low in power-down carries 0.3 to 1.2 uA.
     - high
     - XMS1's gate is on PD. The hold-down switch stays, and the wake
       starts from the pull-up as a supply ramp does.
     - Row pd_current, and the fault tests/faults/startup_off_after_pd.patch
       (hold-down on PD_B), caught by wake_recovery.
   * - P4
     - PD through a synchroniser leaves CLAMP high through power-down when
       the clock is stopped in HOLD, and RF then carries about 2.2 mA.
     - high
     - PD clears the sequencer asynchronously, as RST_N does, and the
       clear is released through two flops on CLK.
     - Row logic_bench (32 cases, six with PD, one of them with the clock
       stopped in HOLD), row logic_reset (a sequencer with PD high and no
       clock), and row selftest_wake (PD raised in the clamp, then a test
       300 ns after the wake).
   * - P5
     - Merging series resistor units of the window strings would move the
       thresholds by -0.8 and -2.2 mV at tt and drop the lower threshold of
       the mismatch run below 880 mV.
     - high
     - The extraction merges parallel MOS fingers only
       (tools/merge_fingers.py), and resistor units stay as drawn.
     - Rows review_window_threshold, window_threshold_mismatch,
       window_upper_mismatch and window_lower_mismatch on the extracted
       window comparator, and tests/test_merge_fingers.py (resistor units
       of an extracted netlist are never merged). The merged and unmerged
       netlists of the drawn block are compared in section 8.

The output clamp's switches leak in power-down, 0.14 uA at ff, 1.62 V,
125 C (``wake`` bench), and that bench prints them at every corner.

5. Review of the plan for the second gain range
===============================================

The plan for the high range (GAIN high, gain -2) was read against the
landed circuit, with short schematic benches on copies of the cells and a
first-cut leg. The cases below were found there (G1 to G3). Figures named
as ``gain``, ``settle``, ``stab`` or ``thd`` come from those benches at the
four sign-off corners (``signoff sim``, extracted core with the leg and its
switches drawn, commit 5193c6c), and the CI run named in the README holds
them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Run as separate benches, the high range repeats the whole-circuit
       transients and the stability sweeps at every corner, and with its
       own CM mismatch run takes CI near 95 CPU-minutes.
     - high
     - The settle, stab, cm, thd and noise benches run both ranges in one
       ngspice session, changing GAIN in the control block. The cm bench
       reads the kit's mismatch switch and runs the high range only outside
       the mismatch run, and the start-up bench stays in the low range.
     - The CPU table that CI prints, with the high range's share stated in
       the README.
   * - G2
     - 0.5 V at the input gives about 0.96 V out in the high range at
       ff_cold, because the fixed 50 ohm source takes the gain low.
     - medium
     - Every high-range bench sets its input for a 1 V output step or a
       1 Vpp output tone at a gain of 2 (0.515 V and 0.515 Vpp
       differential) and prints what it reached: the settled step is
       1.02 V at ss_cold and the tone 1.00 Vpp at tt.
     - settle prints vstep_out_high_v and thd prints tone_high_vpp at every
       corner.
   * - G3
     - The crossover falls by 30 to 37 % in the high range, so a model given
       a feedback factor of 1/4 would be wrong.
     - low
     - The model bench runs the Tian probe with GAIN high in the same
       session and fits the high range's loop, feedback factor and
       crossover from it.
     - The model bench prints settle_high_model_ns beside the transistors'
       step at every corner, and stab prints fc_dm_min_high_mhz.

The leg is RIN2 (res_high_po, l = 2.35) with an NMOS switch (W = 40,
L = 0.15, four fingers) at the summing node. The gain ratio reads 1.992 to
2.006 at the four corners and 1.958 to 2.027 at three crossings
(doc/crossings.rst), against 2 within 3 %.

6. Review of the power-down and gain-range landings
===================================================

The landings of the power-down mode and the high range (commit d10e520)
were read as netlists, waveforms and CI records, with held-out runs on the
extracted core at ten corners. The cases below were found there (W1 to
W6). Figures named as a bench come from ``signoff sim`` on the extracted
core with the other blocks on the schematic, at the commit given, and the
CI run named in the README holds every row named here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The locked limits named the model's five attempts at ff_cold as
       text, while signoff reads out_of_reach entries as the files of the
       attempt records, so the row could not be marked out of reach.
     - high
     - The locked limits name ``doc/failure_model_ff_cold_attempt_*.rst``.
       The failure note was split into one record per attempt (what was
       tried, the figure at each corner, the run), and the locked file was
       copied again.
     - Row model_agree in ``signoff run signoff/baikal_drive.toml``, which
       reads the five records. It printed the row as unmet and out of
       reach until the sampling switch of section 9 made it met.
   * - W2
     - START falls to -0.71 V (ss_cold) and -0.68 V (ff_cold) when PD
       falls, because the start-up pull-up's gate charge is dumped on START
       as its hold switch releases it.
     - medium
     - A second hold switch on a delayed copy of PD keeps START held while
       the pull-up's gate falls (doc/failure_start_undershoot.rst). START
       now stays at -0.047 to -0.089 V (``wake``, commit 277e5e5).
     - Row wake_start_min (``wake`` bench, at least -0.3 V, every corner).
   * - W3
     - THD of a 1 Vpp tone at 5.66 MHz reads -57.0 dBc (low range) and
       -54.1 dBc (high range) at ss_hot, set by the third harmonic of the
       class-A second stage.
     - medium
     - The stage-2 bias mixes a constant-gm share into the
       threshold-referenced branch (section 7, N4, and
       doc/failure_thd_nyquist.rst).
     - Rows thd_nyquist and thd_nyquist_high (``thd_nyq`` bench, at most
       -60 dBc at tt and ss_hot), printed at ss_cold, ff_cold and the
       crossings (``make thd-nyquist``, ``make crossings``).
   * - W4
     - The power-down current reaches 1.11 uA at ff, 1.98 V, 125 C, all of
       it leakage. The row holds 1 uA at tt only.
     - low
     - No circuit change. The crossings add ff at 1.98 V and 125 C, and the
       datasheet states the power-down current there.
     - ``make crossings`` (``wake`` at ff_highv_hot), recorded in
       doc/crossings.rst and the datasheet's power-down section.
   * - W5
     - After a 1.6 V differential overload the first sample of the high
       range is off by 0.16 % of full scale at ss_hot; the second is
       within 0.001 %.
     - low
     - The datasheet states overload recovery as two samples in the high
       range.
     - ``make overload`` at the four sign-off corners, named in the
       datasheet.
   * - W6
     - After a wake with GAIN raised in power-down, the gain ratio reads
       1.954 at ff, 1.62 V, 125 C and 1.966 at ss with low passives, where
       the high range's DC loop gain is lowest.
     - low
     - None in the circuit. The stage-2 change of section 7 raises the
       loop gain a little, and the datasheet gives the ratio at the
       crossings.
     - ``gain`` bench at the crossings (``make crossings``), recorded in
       doc/crossings.rst and the datasheet's high-range section.

7. Review of the plan for linearity near Nyquist
================================================

The plan for THD near Nyquist was read against the landed circuit, with
schematic runs on copies of the decks, including an AC-coupled push-pull
stage at its best. The cases below were found there (N1 to N4). A smaller
Cc (1.5 pF) was found to keep the DM and CM phase margins at 72.7 and
62.5 degrees at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - An AC-coupled push-pull second stage keeps its coupled gate on
       through power-down (1889 uA at tt) and the wake does not recover
       within 659.5 ns.
     - high
     - No AC-coupled stage. The stage-2 current is raised through the
       bias instead.
     - Rows pd_current, wake_recovery, wake_bias, wake_ramp and
       selftest_wake, which every change of the bias must hold.
   * - N2
     - The same stage leaves a tail of 0.33 % of the step with a time
       constant near 4.3 us, which the settle bench did not see, because
       its final value was read 160 ns after the step.
     - high
     - The settle bench takes its final value from an operating point at
       the stepped input, and the sample that the converter would take of
       a settled output from it. A record still outside the band at the
       end of its window fails. The gap between the transient's late value
       and the operating point is printed (late_gap_pct).
     - Rows settle, function, function_typ and settle_high, and
       tests/test_settle.py (a 0.3 % tail of 4 us must fail).
   * - N3
     - A THD row at 5.66 MHz with 64 samples adds about 20 CPU-minutes.
     - medium
     - 15 cycles in a coherent 32-sample record at 5.86 MHz after the
       8-sample lead-in, in a bench of its own (``thd_nyq``). With CI past
       its 90 CPU-minute aim, the rows are held at tt and ss_hot and the
       other corners are printed outside CI.
     - The CPU table that CI prints, restated in the README.
   * - N4
     - The stage-2 NMOS keeps only 0.274 mA at the +0.25 V crest at ss_hot
       (0.254 mA in the high range), below the 0.3 mA floor of the
       current budget.
     - medium
     - Two of the ten threshold-referenced units of the VBP2 branch are
       replaced by a constant-gm share of about 34 uA at tt. The crest
       current is now 0.406 mA or more at every corner in both ranges
       (``op``, commit efa29d8), and power at tt is 7.31 mW.
     - Rows stage2_crest and stage2_crest_high (``op`` bench, a replica of
       the stage-2 NMOS at the same gate and drain voltages, every corner).

8. Drawing of every block and the macro
=======================================

The bias, the window comparator and the clamp were drawn on the core's
drawing procedures, and the macro was assembled from the four leaves. Each
leaf was extracted and simulated in the benches that it serves before it
was listed, and the cases below were met there (D1 to D8). Figures named
for the CI run come from the run named in the README, on the extracted
netlists of every block.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The drawn window comparator's wire capacitance (25 to 48 fF on each
       gain node against 2 fF estimated) made its delay 11.33 ns at tt and
       13.69 ns at ss_cold (``window`` bench, ``signoff sim`` on the first
       drawing), and pulled the lowest lower threshold of the
       mismatch run to 879.80 mV at ss_cold.
     - high
     - A 62 kohm resistor from each output inverter back to its gain node
       holds that node near the trip point, with a power-down switch and
       wider inverters. The delay is 8.74 ns at ss_cold on the extracted
       block in the CI run, for 32 uA more at tt
       (doc/failure_window_comp_layout.rst).
     - Rows review_window_delay and review_window_threshold at every
       corner, the three mismatch rows at tt, and the window_alone row of
       signoff/window_comp.toml.
   * - D2
     - The drawn bias first added 40 to 80 ns to the wake, because START
       carried 30 fF of wire against its 0.35 to 1.1 uA pull-up.
     - medium
     - The rows were regrouped and the slow nodes' trunks placed first,
       which brought START to 14.5 fF, TSTART to 17.0 fF and PD_DELAY to
       18.5 fF (``signoff extract``, doc/failure_bias_start_wire.rst). The wake still takes one more 40 ns clock edge at the slow
       corners than on the schematic.
     - Rows wake_recovery, wake_ramp, wake_start_min and selftest_wake at
       every corner.
   * - D3
     - Six 20 um output gates a side took 39.9 mV of the clamp's 40 mV
       drop at ff_cold in the high range (1.54 mA, ``signoff run
       signoff/out_clamp.toml`` on the first drawing), which left nothing for
       the rails and trunks that a capacitance-only extraction does not
       see.
     - medium
     - Eight gates a side. The drop is 28.8 to 29.9 mV on the extracted
       block in the CI run, with about 10 mV left for the wires
       (doc/failure_clamp_drop.rst).
     - Row clamp_out_drop of signoff/out_clamp.toml, the feedback current
       taken from the driver's own RF, RSH and RIN at each corner.
   * - D4
     - The bias bench probed the start-up devices by name, which the
       extracted block renumbers, so the bench printed no figure.
     - medium
     - The bench reads START by its net, which the layout labels in its
       top cell.
     - Row review_bias_startup and the cgm_bias row, both on the extracted
       block.
   * - D5
     - The extracted leaves carry 34 dummy groups with every terminal on
       one net, a quarter of the devices that the benches evaluate.
     - low
     - tools/merge_fingers.py leaves them out, which is exact, because
       such a device carries no current and no charge.
     - tests/test_merge_fingers.py, and the CPU table of the README.
   * - D6
     - With the kit's continuous models a device of nf fingers is not the
       sum of its fingers away from tt. An NMOS of 8 fingers of W = 2,
       L = 1 carries 61.3 uA as eight devices and 58.4 uA as one device of
       nf = 8 at sf and -40 C, and 57.36 uA both ways at tt. The merged
       netlist of the drawn bias gives 6.5 % less VBP2 consumer current than
       signoff's finger-by-finger extraction at sf, 1.62 V, -40 C, and 1.0
       to 1.6 % at the sign-off corners (``bias`` bench).
     - high
     - Not fixed. driver_core's schematic writes its multi-finger devices
       with nf, as the merge does, while cgm_bias's schematic writes its
       units as separate devices and agrees with the finger-by-finger
       extraction. A merge into single-finger devices with a multiplier
       would hold the currents, but copies made with m share one mismatch
       draw, and the finger-by-finger extraction costs about three times
       the CPU time.
     - Open in signoff/pending (merge_nf_corners), with the crossing
       figures in doc/crossings.rst, section 9
       (doc/failure_merge_nf_corners.rst).
   * - D7
     - At PD edges the drawn wires kicked window_comp's PD_B to 2.18 V and
       -0.21 V and cgm_bias's VBN to -0.16 V at ff_cold, so 2.19 V stood
       across a gate against VDD + 0.05 V.
     - medium
     - PD and PD_B trunks apart, VBN between the supply trunks. 2.10 and
       2.07 V remain at ff_cold as PD rises (doc/failure_pd_edge_kick.rst).
     - Open in signoff/pending (pd_edge_device_range), from hand reads of
       every device over the ``wake`` bench.
   * - D8
     - PD raised during a clamp at ff_cold takes A1N to -0.39 V, 0.39 V of
       forward bias on the drains of the clamp's switch and the core's
       loads (``selftest_wake``).
     - medium
     - Not fixed.
     - Open in signoff/pending (a1n_below_vss).

The merge of P5 was checked on the drawn window comparator. The ``window``
bench at tt without mismatch read the same thresholds, to 0.01 mV, on the
merged netlist and on signoff's unmerged extraction (914.73 and 914.00 mV
rising and falling for ABOVE, 884.19 and 885.02 mV for BELOW, delay
7.466 ns in both; ``signoff sim`` on commit 2c0387c, extracted blocks), so
the merge of MOS fingers moves no threshold by 0.1 mV.


9. The sampling switch
======================

The review of the plan for the sampling switch (B1 to B5) was covered as
listed below, and the cases met while the switch was built and drawn follow
it (E1 to E4). Figures named for the CI run come from the run named in the
README, on the extracted netlists of every block and of the switch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - One discharge cascode carries 2.02 to 2.10 V for IN = 1.4 V as the
       gate falls.
     - high
     - Two cascodes share the gate. XMDG, its gate on its own drain, holds
       X1 a threshold below the gate in track, so the cascode below it sees
       no more than IN, and XMDV finishes the fall once the gate is below
       VDD. The largest stress is 1.84 V at tt and 2.024 V at ff_cold in
       the CI run.
     - Rows switch_device_stress (tt, ss_hot, ss_cold) and
       switch_device_stress_ff (ff_cold), on every device of both switches
       and the top-plate switches, IN at VSS, 0.4 to 1.4 V and VDD.
   * - B2
     - The clamp drives IN to VDD while the converter clocks, and the gate
       reaches 3.30 to 3.59 V.
     - high
     - HOLD, driven by CLAMP in every whole-circuit bench, keeps the switch
       open whatever T does. With HOLD low and IN at VDD (an overload) the
       two cascodes hold the stress.
     - The same rows: the ``switch_stress`` record runs IN at VDD and VSS
       with HOLD low and then high, with the clock running. Hand reads of
       the ``selftest``, ``selftest_wake`` and ``wake`` run folders of the
       CI run of commit ce6171c, with the switches' nets saved, give at
       most 2.024 V and 0.269 V at ff_cold and ss_cold.
   * - B3
     - The track-start kick lifts the top plate 0.26 V above VDD and puts
       2.05 V on the top-plate switch.
     - high
     - The gate rises through a weak lifting PMOS (XMTP, 0.42 by 0.3 um),
       so the bottom plate follows it at 0.3 (ss_cold) to 0.7 V/ns
       (ff_cold), and the top-plate switches are 120 um wide. The top plate
       stays 23 to 34 mV above VDD in the whole circuit (CI run). The
       kick's share of the track phase shows in the settle row: 28.4 ns at
       ss_hot against 13.7 ns with the converter's former switch.
     - Rows top_plate_kick and top_plate_kick_high (``thd`` bench), the
       stress rows and switch_junction_bias, which scan the top-plate
       switches too, and the settle rows.
   * - B4
     - The switch's rows add 6 to 10 CPU-minutes with a 64-sample record.
     - medium
     - A coherent 16-sample record, 7 cycles at 5.47 MHz. The switch's
       benches took 4.92 CPU-minutes in the CI run, of which switch_thd
       took 2.62, and its own configuration and fault 0.57.
     - The CPU table that CI prints, restated in the README.
   * - B5
     - The floating n-well is forward-biased during a supply ramp, 0.52 V
       for 368 ns at ss_cold.
     - low
     - The powerup bench ramps the converter's supply and clock with the
       driver's. From VDD = 1.2 V on the junctions hold 0.07 to 0.12 V
       (CI run). The ramp's peak, before the clock runs, is 0.525 V at
       ss_cold, on the well of XMCHP.
     - Row switch_junction_ramp, and the printed peak
       (forward_bias_ramp_v), which stands beyond 0.3 V in signoff/pending
       (switch_ramp_well_bias).
   * - E1
     - At ff_cold edges kicked small or weakly held nodes past the rails
       (2.199 V on the first cut): the NAND's inner node with HOLD high,
       the gate at the plate reset, T from the converter's buffer, and TI
       and TD.
     - high
     - A keeper on the NAND's inner node, a wider discharge, a 0.2 ns RC
       filter on T, RST and HOLD, and 10 fF on TI, TD and HB
       (doc/failure_switch_edge_kicks.rst).
     - Rows switch_device_stress_ff and switch_junction_bias.
   * - E2
     - The first drawing coupled the filter outputs and the gating nodes
       through neighbouring trunks and joins, 2.095 V at ff_cold.
     - high
     - Trunk order per column, 1.5 um around the weak nodes, dummies
       between the filter resistors (doc/failure_sample_switch_layout.rst).
     - The same rows, on the extracted switch.
   * - E3
     - The drawn gate net (17 fF against 5 fF estimated) slowed the gate's
       fall, so the converter's reset rose 0.58 ns before the gate passed
       VDD/2 at tt (``switch_stress`` bench, ``signoff sim`` on the first
       drawing).
     - high
     - Wider gating devices, and a second delay cell moved from the
       converter's track path to its reset path. The reset now follows the gate by
       0.09 ns (ff_cold) to 0.56 ns (ss_cold) (``switch`` bench, CI run).
     - The printed edges of the ``switch`` bench (t_bottom_open_ns,
       t_reset_on_ns).
   * - E4
     - The slower track start moved the R3 row (on-resistance 7 ns into
       the track) to 282 ohm at ss_cold with a 0.5 um long lifting PMOS
       (``switch`` bench, ``signoff sim`` on the working circuit).
     - medium
     - The lifting PMOS is 0.3 um long. R3 reads 62.0 ohm at ss_cold in
       the CI run.
     - Rows review_switch_650, review_switch_900 and review_switch_1150.
