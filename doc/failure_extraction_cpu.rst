=====================================
CPU time of the finger-by-finger core
=====================================

1. Failure
==========

Once driver_core was simulated from signoff's own extraction, the ``stab``
bench at tt took 32 s of CPU against 11 s on the schematic, and the
``selftest`` bench 158 s against 52 s (``signoff sim``, extracted core before
the amplifier repairs). The whole run would have taken about three times
the 73 to 98 CPU-minutes of the schematic run. A later machine may have
2 cores, where CI stops after 240 CPU-minutes.

2. Cause
========

Magic writes every finger as a device of its own, so the core held 354
transistors where the schematic holds 23 devices with nf fingers.

3. Fix
======

``make extracted`` merges each group of parallel fingers (same model,
gate, bulk, length, finger width and pair of drain and source nets) into
one device of nf fingers with its junction areas summed on the net where
each finger has them, and keeps every wire capacitor
(tools/merge_fingers.py). signoff/baikal_drive.toml and
crossings/crossings.toml give this netlist through the ``extracted`` key.
The ``stab`` bench at tt then read the same margins as the unmerged
extraction (98.0 and 83.2 degrees) in 12 s of CPU. The whole CI run took
49.6 sampled CPU-minutes on commit 3802246.

4. Every block extracted
========================

With cgm_bias, window_comp and out_clamp drawn and extracted as well, the
first whole CI run (commit 2c0387c) took 110.6 sampled CPU-minutes against
90.3 for the run before, which had only the core extracted. The ``cm``
bench rose from 15.4 to 20.6 CPU-minutes and ``selftest_wake`` from 8.5 to
11.3. The extracted blocks carry 34 groups of dummy fingers with every
terminal on one net, and the wire capacitance of the window comparator
and the bias.

tools/merge_fingers.py leaves the shorted dummies out, which is exact,
because such a device carries no current and no charge. The cm, selftest,
selftest_wake, powerup and wake_ramp benches take 200 ps steps instead of
100 ps, after hand runs of their decks at ss_cold and ss_hot read the same
figures (the CM error within 0.01 mV at tt and on two mismatch samples). The
thd and thd_nyq records keep 100 ps, because 200 ps moved their THD by 0.8
to 1.1 dB at tt (-79.59 against -78.76 dBc), and the wake bench keeps 100 ps
for its power-down current, which 200 ps moved from 0.037 to 0.039 uA at
ss_cold. The CI runs of commits 134091e, ffc5691, c8f2c6d and 11bb3be took
97.7, 91.8, 97.1 and 102.6 CPU-minutes for nearly the same figures, still past the 90 CPU-minute aim, which
stands in signoff/pending.
