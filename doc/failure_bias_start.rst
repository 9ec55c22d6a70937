===========================================
Slow start of the threshold-referenced bias
===========================================

1. Failure
==========

After a 1 us supply ramp at ss_cold, the bias current was 0.67 of its final
value 300 ns after the ramp, and the output common mode took 660 ns to come
back within 20 mV of 0.9 V.

2. Cause
========

The threshold-referenced loop that feeds VBP2 had no start-up of its own.
It waited until the constant-gm core ran, near the end of the ramp at
ss_cold, and then for 5 uA to charge its 1.8 pF compensation capacitor.
Until VBP2 came up, the stage-2 sources were off and both outputs sat near
VSS.

3. Fix
======

A start-up branch was added: a copy of the loop's mirror current is
compared with 10 uA from VBN, and while the loop carries nothing the result
turns on a pull-up on the loop node. The bias now settles before the ramp
ends, and the recovery after the ramp is 140 ns at ss_cold (schematic,
``powerup`` bench).
