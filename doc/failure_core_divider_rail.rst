======================================
Divider chain split between two rails
======================================

1. Failure
==========

With the transistors matched, LVS of the drawn core (``signoff run
signoff/driver_core.toml --only lvs``) found two nets of the layout with a
single res_high_po end, at (91.94, -44.75) and (52.25, -96.75) um.

2. Cause
========

The reference divider is split into four groups placed around the sense
divider, so that the upper and lower parts of both dividers share one
centroid. Two chain nodes (R5 and R14) therefore join units that are not
neighbours and run on a local rail. The first script chose each unit's
orientation from its neighbour, which put R5 at the bottom of XRR5 and at
the top of XRR6. The two ends got a rail each, in different zones, and
nothing joined them.

3. Fix
======

Each resistor unit is written as {name top bottom} in the script, so the
orientation is chosen by the designer. Both ends of R5 are at the bottom
and both ends of R14 at the top. The next run of ``signoff run
signoff/driver_core.toml --only lvs`` matched.
