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

Each comparator now has two preamplifiers with resistor loads (gain near 7
each, no high-impedance node), then a pair with a mirror load and the output
inverter, and each reference tap has a 0.45 pF MIM capacitor. The chain was
first built of pmos pairs with 60 kohm loads to VSS, and later rebuilt with
nmos pairs and loads to VDD to cut the threshold spread under mismatch
(failure_window_mismatch.rst), and the loads of preamplifier 2 were later
lengthened to 31 kohm (failure_window_gain_triode.rst). The table below
gives the results of the ``window`` bench (schematic) for the nmos chain
with those loads, whose thresholds are measured from 0.915 and 0.885 V.

=========  ============  ========  =======
Corner     thr_err_mv    delay_ns  iq_ua
=========  ============  ========  =======
tt         1.06          6.49      236.9
ss_hot     1.15          7.56      210.2
ss_cold    1.30          7.78      143.9
ff_cold    1.03          5.50      291.1
=========  ============  ========  =======
