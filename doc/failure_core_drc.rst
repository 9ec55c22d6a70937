=============================
DRC of the first drawn core
=============================

1. Failure
==========

The first DRC of the drawn core (``signoff run signoff/driver_core.toml
--only drc``) found two kinds of error:

- m1.6 (KLayout) and met1.6 (Magic), m1 area under 0.083 um2, at the end
  dummies of the L = 0.2 arrays (XM1 with XM2, XME1 with XME2).
- P+poly.1a (Magic), resistor body narrower than 0.35 um, at the four units
  of the Rz group.

2. Cause
========

A dummy's gate is tied to the guard ring on li, so its generated m1 pad
stands alone. For L = 0.2 the pad is 0.29 um by 0.23 um, or 0.067 um2.
The res_high_po generator draws the body 0.16 um shorter than its length,
so Rz with l = 0.5 had a body 0.34 um long.

3. Fix
======

Every dummy gate pad is widened to 0.29 um by 0.365 um of m1. Rz is now
l = 0.51 in cells/driver_core.spice and in the size table of
layout/driver_core.tcl, the shortest legal body, about 2% more body
resistance than before. The next run of ``signoff run
signoff/driver_core.toml`` passed DRC in both decks.
