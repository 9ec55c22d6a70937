==================================
Slow-path pole behind larger loads
==================================

1. Failure
==========

With the first-stage loads at W = 48, L = 2 and the slow RC unchanged
(100 kohm, 0.45 pF), the ``stab`` bench (schematic) read the slow-path
pole at 0.67 MHz at tt and 0.61 MHz at ff, 1.62 V, 125 C, against
2.4 MHz before. A slow path that far below the CM crossover lengthens
the tail of the recovery after the clamp.

2. Cause
========

The gates of the two slow load halves are eight times larger, about 1.1 pF
against 0.13 pF, and they now outweigh CS on VCS.

3. Fix
======

The four slow-path resistors XRS1 to XRS4 are cut from l = 24 to l = 6,
25 kohm in all, and CS is kept. slow_pole_mhz is now 3.0 at tt and 2.6 to
3.4 at the other sign-off corners (``stab`` bench, schematic), near a
tenth of the CM crossover as before. The cost is a few degrees of pm_cm,
76.2 at tt against 81.4 with the slow RC unchanged.
