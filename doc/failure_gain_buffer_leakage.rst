==================================
Leakage of the GAIN buffer
==================================

1. Failure
==========

With the high range added, the ``wake`` bench at ff, 1.62 V, 125 C read
1.02 uA of supply current in power-down, 0.41 uA of it in driver_core (CI
run of commit 561995e, extracted core). The CI run of commit 41717f3,
before the high range, read 0.014 uA in driver_core there. The power-down
row holds 1 uA at tt only, where the core drew 0.011 uA, so no row failed.

2. Cause
========

The two inverters that buffer GAIN for the leg switches were drawn at
L = 0.15. With GAIN low, the second inverter's PMOS (W = 4) is off with the
whole supply across it, and at ff and 125 C it leaks. An operating point of
the buffer alone at that corner, with the run's own start-up file, drew
0.40 uA at L = 0.15 and 0.03 nA at L = 0.5.

3. Fix
======

Every device of the buffer is now L = 0.5, with the same widths. The
buffer still drives the 120 fF of switch gates well inside a clock period,
and the gain ratio at tt is unchanged (1.9977). The same bench now reads
0.622 uA at ff, 1.62 V, 125 C, with 0.014 uA in driver_core (``signoff sim``,
extracted core). The rest is the leakage of the bias, the window comparator
and the output clamp, which the row does not hold at that corner.
