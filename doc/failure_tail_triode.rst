================================
Stage-1 tail in triode at ss_cold
================================

1. Failure
==========

At ss_cold the Tian probe at VCTL found a common-mode return ratio whose
phase started at -180 degrees: with the CMFB loop broken, the rest of the
amplifier had a positive common-mode loop of its own.

2. Cause
========

With the summing nodes at 0.44 V and an L = 0.2 pair of W = 160, |Vgs1| was
1.06 V at ss_cold, which left the stage-1 tail 0.12 V, in triode. A rise of
the output common mode then lifted the summing nodes through RF, the tail
node followed, the tail current fell, and the first-stage outputs dropped,
which raised the outputs further.

3. Fix
======

The pair is now W = 240 in weak inversion, and RSH equals RF, which puts the
summing nodes at 0.40 V. The feedback factor falls from 0.367 to 0.333, and
Cc was cut from 3 pF to 2.7 pF to keep the loop bandwidth. The tail keeps
0.18 V at ss_cold, and the ``op`` bench holds it above 0.15 V at every
corner.
