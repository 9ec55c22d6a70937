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
