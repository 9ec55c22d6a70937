====================================
Flicker noise of the first-stage loads
====================================

1. Failure
==========

The first noise run gave 42 nV/rtHz at 1 MHz, three times the estimate of
the plan.

2. Cause
========

The four NMOS loads of the first stage (W = 12, L = 0.5) carried about
1.3 mS of gm each on 6 um2 of gate, and their flicker noise at 1 MHz made up
90 % of the output noise.

3. Fix
======

The loads are now L = 1, which halves their gm and doubles their area, and
the noise fell to 27 nV/rtHz (schematic, ``noise`` bench at tt). That is still above the stretch row of
8 nV/rtHz, whose gap is kept in the results table. A further cut needs
more gate area on the loads, and the area adds capacitance to VCTL, which
sets a pole of the CM loop.
