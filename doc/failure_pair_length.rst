=======================================
Longer input pair against tail headroom
=======================================

1. Failure
==========

To raise the DM loop gain (35 dB at tt, 28 dB at ff, 1.62 V, 125 C), the
input pair was lengthened. At L = 0.25 and W = 300 the ``op`` bench at
ss_cold (schematic) gave a tail Vsd of 0.145 V, below the 0.15 V of the
row review_tail_headroom. L = 0.3 gave 0.118 V at W = 360 and 0.133 V at
W = 480.

2. Cause
========

At the first-stage outputs the pair's gds is about 80 % of the total
conductance (``.op`` of the op deck at tt: 132 uS of the pair against
27 uS of two loads and 3 uS of I2), so its length is the lever on the
first-stage gain. The pfet threshold rises with length, and every
millivolt of \|Vgs1\| comes off the tail at ss_cold, where it had 0.18 V.

3. Fix
======

The pair is now L = 0.22 and W = 360, which keeps \|Vgs1\| at 1.04 V and the
tail at 0.177 V at ss_cold, and cuts the pair's gds at tt from 132 to
113 uS (``op`` deck, schematic). Together with the longer loads the
``stab`` bench reads dm_lf_gain_db of 36.6 at tt (34.6 before) and 30.3
at ff, 1.62 V, 125 C (26.7 before), schematic. A larger rise needs a
cascode or a lower summing-node level, neither of which fits the
ss_cold headroom of the present topology.

The pair was later widened to W = 720 at the same length, for the tail
headroom at sf, 1.62 V, -40 C (doc/failure_tail_headroom_sf.rst).
