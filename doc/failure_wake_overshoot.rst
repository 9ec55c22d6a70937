==================================
Output overshoot after the wake
==================================

1. Failure
==========

The first ``wake`` run at ss_cold (``signoff sim`` on the sources of commit
5e2b89e with XMS6 at W = 1, extracted core, the other blocks on the
schematic) met the wake row with 219.5 ns, but the output common mode ran
to 1.36 V about 155 ns after PD fell, close to the 1.62 V supply.

2. Cause
========

The deck was re-run with the run's own start-up file and with START, VBP,
VBN, LOOP, TSTART, VBP2, VCTL, VCS and the outputs saved. The sequence is
listed below, in ns after PD falls.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Event
   * - 0
     - The gate of the start-up pull-up XMS1 falls with PD and kicks START
       to -0.7 V. START then rises on the pull-up's 0.35 uA.
   * - 35 to 55
     - The constant-gm core starts, VBN rises, and TSTART is pulled low,
       which turns on the loop pull-up XMS6.
   * - 57 to 120
     - XMS6 (W = 1) fills XCLOOP from VSS, since LOOP was held at VSS in
       power-down. Stage 1 and the CMFB already run, with no stage-2
       current, so the error amplifier drives VCTL to its top.
   * - 110 to 130
     - VBP2 falls to its level and the stage-2 sources come on while A1 is
       still being pulled up through the wound-up loads, so the outputs
       overshoot.

A supply ramp does not show the same overshoot, because there XCLOOP
charges while the supply rises.

3. Fix
======

XMS6 is now W = 4, L = 0.5. LOOP reaches its level about 20 ns after TSTART
falls instead of 65 ns, and the peak common mode at ss_cold is 0.99 V. In
operation TSTART sits at VDD, so the larger pull-up carries no current. The
variants below were run on the same deck at ss_cold, re-run by hand with
the run's own start-up file and XMS6 set to each width.

.. list-table::
   :header-rows: 1

   * - XMS6
     - Recovery (ns)
     - Peak CM (V)
   * - W = 1 (before)
     - 219.5
     - 1.36
   * - W = 2
     - 219.5
     - 1.02
   * - W = 4 (as built)
     - 219.5
     - 0.99

The recovery stays at 219.5 ns. What is left is set inside the drawn core.
As VBP falls, the error amplifier's tail node rises from 0.69 V to 1.42 V
and kicks the reference tap REF from 0.40 to 0.51 V through the pair's
gate capacitance. REF returns through its divider and filter capacitor
with a time constant near 40 ns, and the output common mode follows REF
times 9/4, so it comes within 20 mV only about 120 ns after the stage-2
sources start. The core is not changed by the power-down mode, so this
margin (80 ns against the 300 ns row) is accepted.
