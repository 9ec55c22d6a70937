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
       at ss_cold, where |Vgs1| nears 1 V.
     - high
     - RSH from each summing node to VSS. The summing nodes now sit at
       0.40 V (RSH = RF), lower than the 0.44 V of the plan, because the
       L = 0.2 pair needs |Vgs1| of 1.04 V at ss_cold (schematic, ``op``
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
