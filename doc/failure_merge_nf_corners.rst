======================================
Merged fingers away from the tt corner
======================================

1. Failure
==========

With every block drawn, the stage-2 NMOS kept 0.357 mA at the crest of a
1 Vpp output at sf, 1.62 V, -40 C, against 0.442 mA with the bias on its
schematic (``op`` bench, ``signoff sim crossings/crossings.toml`` on commit
134091e, every other block extracted). The ``bias`` bench there read a
VBP2 consumer current of 10.01 uA on the merged netlist of the drawn bias
and 10.71 uA on signoff's finger-by-finger extraction, which equals the
schematic's. At the sign-off corners the two netlists differ by 1.0 to
1.6 %.

2. Cause
========

tools/merge_fingers.py writes parallel fingers as one device of nf
fingers. The benches read the kit's continuous models, which do not treat
such a device as the sum of its fingers away from tt. An NMOS of eight
fingers of W = 2, L = 1 at Vgs = 0.75 V and Vds = 1 V carries 61.3 uA as
eight devices and 58.4 uA as one device of nf = 8 at sf and -40 C, and
57.36 uA both ways at tt (hand runs on the models that signoff includes).
In the bias the eight XMN4 units merge into one device, while XMT3, the
device that they mirror, stays a single finger, so their ratio moves.

3. Status
=========

Not fixed. A merge into single-finger devices with a multiplier would
hold the currents, but copies made with m share one mismatch draw, and
the finger-by-finger extraction costs about three times the CPU time.
Every row is met on the merged netlists, and the stage-2 crest current
stays above its 0.3 mA floor at every crossing. The case stands in
signoff/pending (merge_nf_corners) and in doc/design_review.rst (D6).
