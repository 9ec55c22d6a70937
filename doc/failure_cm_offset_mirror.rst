====================================
Common-mode offset from mirror shape
====================================

1. Failure
==========

The first CMFB put an NMOS error amplifier on a VBN tail and a PMOS mirror
into the VCTL diode. Its output common mode sat 17 mV from 0.9 V at tt on
the operating point, against a limit of 20 mV before any mismatch.

2. Cause
========

The error amplifier balances only when its output branch carries exactly
the current that the VCTL diode needs, which is the first-stage half current
plus I2 divided by the load ratio. That current came from VBP, the error
amplifier's tail from VBN, and the two consumers of the bias differ by about
9 % at tt and 19 % at ss_cold. The stage-1 tail also used 20 um fingers
against the 8 um of the VBP consumers and the reference, which moved its
current by a further 6 %. In weak inversion each 10 % of imbalance is worth
about 8 mV at the output.

3. Fix
======

The error amplifier is now a PMOS pair on a VBP tail, so the balance is a
ratio of PMOS mirrors from one reference. Its inputs are divided to 4/9 of
the output common mode and of VCM, which leaves its tail in saturation at
ss_cold. Every VBP and VBP2 mirror uses 8 um fingers, as the references
do, and the VCTL diode uses the 2 um fingers of the loads. The offset at the
four corners is now 1 to 4 mV (schematic, cm bench).
