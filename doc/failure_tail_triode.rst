=================================
Stage-1 tail in triode at ss_cold
=================================

1. Failure
==========

With the summing nodes at 0.44 V and an L = 0.2 input pair of W = 160,
the ``op`` bench (schematic) found \|Vgs1\| of 1.06 V at ss_cold, which left
the stage-1 tail 0.12 V, in triode. The common-mode loop gain at 100 kHz
read by the ``stab`` bench fell there to 11, against about 120 at tt.

2. Cause
========

The pair of L = 0.2 has a threshold of about 1.04 V at ss_cold, higher than
the 0.93 V that the plan assumed for L = 0.15. In triode the tail current
follows its drain, so the common mode of the summing nodes, which the
outputs move through RF, modulates the first-stage current. That path is a
positive common-mode loop around the amplifier, and the CMFB must overcome
it.

3. Fix
======

The pair is now W = 240 in weak inversion, and RSH equals RF, which puts the
summing nodes at 0.40 V. The feedback factor falls from 0.367 to 0.333, and
Cc was cut from 3 pF to 2.7 pF to keep the loop bandwidth. The tail keeps
0.18 V at ss_cold, the row review_tail_headroom holds it above 0.15 V at
every corner, and the CM loop gain at ss_cold is back to 38.

Note that the positive path through the tail remains at every corner with
a tail in saturation, because the tail's output resistance is finite. With
the CMFB broken at VCTL, the rest of the amplifier is therefore a positive
common-mode loop, and the return ratio read by the Tian probes starts at
-180 degrees. The closed loop is stable at every corner. ``stab.py`` takes
the phase at the crossover in (-360, 0] degrees, so the margin is measured
against the same -180 degree point.
