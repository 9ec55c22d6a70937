Window comparator delay on a slow ramp
======================================

1. Failure
----------

The first window comparator had one pmos pair with a mirror load, an nmos
gain stage and an output inverter. On a common mode ramping at 0.5 mV/ns it
toggled about 35 ns after the threshold at tt, against the 10 ns that the
self-test count allows at ss_cold. The thresholds read on a 0.05 mV/ns ramp
were also off by 2.4 mV, because the same lag applied there.

2. Cause
--------

The comparator sees the common mode divided by 3/8, so the pair's input moves
at only 0.19 mV/ns. Well before the crossing, the mirror output sits near VSS.
Near the threshold the pair's current difference is only gm times the small
input, and it must lift that node by about 0.5 V before the gain stage
responds, which takes about 40 ns.

A second version placed two resistor-loaded preamplifiers ahead of a pair with
a mirror load and still took 12 ns. The next pair's large gate (W=16, L=0.5)
on each 60 kohm load gave a 5 ns pole per stage. The first pair's gate
capacitance also coupled the moving tail node into the 170 kohm reference
taps, which shifted REF_HI by 0.6 mV during the fast ramp.

3. Fix
------

Each comparator now has two preamplifiers with 60 kohm loads (gain near 7
each, no high-impedance node), then a pmos pair with a mirror load and the
output inverter. The stage 2 and stage 3 pairs are W=4, L=0.25, the input
pair is W=6, L=0.35, the stage 3 tail carries 20 uA, and each reference tap
has a 0.45 pF MIM capacitor. The table below gives the results of the ``window``
bench (schematic).

=========  ============  ========  =======
Corner     thr_err_mv    delay_ns  iq_ua
=========  ============  ========  =======
tt         0.84          5.14      103.9
ss_hot     0.94          5.81      99.4
ss_cold    0.68          6.82      58.3
ff_cold    0.80          4.52      118.5
=========  ============  ========  =======
