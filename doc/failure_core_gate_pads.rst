=====================================
Open gates in the first drawn core
=====================================

1. Failure
==========

The first LVS of the drawn core (``signoff run signoff/driver_core.toml
--only lvs``) counted 298 pfet_01v8 and 52 nfet_01v8 in the layout against
10 and 8 in the schematic, parallel ones as one, and 377 nets against 25.
Every finger had a gate net of its own in the extracted netlist, while the
sources and drains were joined.

2. Cause
========

The transistors are drawn with poly contacts on top only (``topc 1 botc
0``), so that the source and drain stripes can leave the device downward.
With one contact row the generator's box is no longer symmetric, and it
centres the box on the cell origin rather than the diffusion. The
diffusion sits (0.32 + 0.035) / 2 = 0.18 um (pfet) or 0.155 um (nfet)
below the origin. The gate jogs started at the pad height computed from
the origin and ended above the real m1 pads.

3. Fix
======

``draw::mos_row`` places each segment cell that far above the row's centre
line, so that the diffusion centre, the stripes and the gate pads sit
where the rails expect them. The next LVS left only the dummies of
failure_core_dummies.rst.
