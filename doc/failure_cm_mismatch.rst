===============================
Common mode in the mismatch run
===============================

1. Failure
==========

The first full run met every row, but the worst of the 30 mismatch samples
of the cm bench was 19.7 mV, against 20 mV.

2. Cause
========

The CMFB dividers were made of 0.35 um wide res_high_po units, whose
mismatch is about 0.7 % a unit, and the divider ratio sets the output common
mode directly. The error pair (W = 80, L = 0.2) and the two-finger VCTL
diode added their own offsets, and every offset at the pair's inputs is
multiplied by 9/4 at the output.

3. Fix
======

The divider units are 1.41 um wide (about 0.2 % a unit), the error pair is
W = 160 and the VCTL diode has four fingers, with the error tail doubled to
keep the 1:1.5 ratio to a load half. The worst sample is now 11.2 mV (schematic, cm bench, 30 samples at tt).
