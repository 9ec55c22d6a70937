Window thresholds under mismatch
================================

1. Failure
----------

With 30 mismatch samples at tt (``window`` bench, schematic), the upper
threshold of the comparator with pmos pairs spread from 0.891 to 0.936 V and
the lower from 0.862 to 0.913 V. Four samples lost the lower crossing of the
ramp, and in one the lower threshold lay above the upper, so the window never
opened and a good part would fail its self-test.

2. Cause
--------

The preamplifier pairs (W = 6, L = 0.35, pmos) compared 3/8 of the output
common mode with a tap of VCM, so their offset was multiplied by 8/3 at the
outputs. The pmos threshold mismatch of the PDK (5.9 mV um) gives about
5.7 mV for that pair, or 15 mV at the outputs. Cutting this with area alone
needs about 36 times the gate, whose capacitance on the 22.5 kohm SENSE node
would have added about 16 ns of delay. The sense divider added its own error,
because a divider at 3/8 passes 5/8 of its units' mismatch to the threshold.

3. Fix
------

The comparator now compares levels close to their sources with nmos pairs.
SENSE is 60/62 of the output common mode, and REF_HI and REF_LO are 61/62 and
59/62 of VCM, which places the thresholds at 0.915 and 0.885 V. The offset is
then multiplied by 62/60 only, the nmos mismatch (3.4 mV um) is lower, and a
unit's mismatch moves a tap by a twentieth of its own error or less. The nominal
thresholds lie 5 mV inside 0.88 and 0.92 V, which is the allowance for
mismatch. The following table gives the devices that changed.

=====================  ==============================  ================================
Device                 Before                          After
=====================  ==============================  ================================
Input pairs            pmos W = 6, L = 0.35            nmos W = 30, L = 1.4
Preamplifier 2 pairs   pmos W = 4, L = 0.25            nmos W = 4, L = 1
Gain stage pairs       pmos W = 4, L = 0.25            nmos W = 2, L = 0.5
Gain stage mirror      nmos W = 2, L = 0.5             pmos W = 16, L = 0.5
Threshold units        0p69, l = 24 (12 kohm)          1p41, l = 11 (2.8 kohm)
Sense legs             10 units (120 kohm)             4 units (11 kohm)
Preamplifier 1         20 uA, 60 kohm loads to VSS     40 uA, 14 kohm loads to VDD
Preamplifier 2         20 uA, 60 kohm loads to VSS     resistor tail (14 kohm), 31 kohm loads
Gain stage             20 uA                           40 uA
=====================  ==============================  ================================

The sense legs are a light load beside the 1 kohm feedback resistors, and
the reference string draws 5 uA from VCM. SENSE sees about 5.4 kohm, so the gate
capacitance of the larger pairs adds little delay. The window bench now measures each threshold from its new nominal and
prints the highest upper and the lowest lower threshold of a run, which rows
window_upper_mismatch and window_lower_mismatch hold over 30 samples.

Two intermediate versions failed on the way. The first, with a 55 kohm
preamplifier 2 load, put the thresholds 4.4 mV inside their nominals at tt
(``window`` bench, thr_err_mv 5.11) because the gain stage pair on the mirror
side had 25 mV across it. A second version had 20 uA tails from NBIAS in
preamplifier 2, whose load drop then followed the bias current. Its gain stage
tail was left with 18 mV at ss_hot (delay_ns 12.46) and its mirror pair was in
triode at ss_cold (thr_err_mv 3.34). The resistor tail of preamplifier 2 sets
its current from the level of preamplifier 1, so the drop follows VDD less an
nmos Vgs. Its loads were first 23 kohm, which left the gain stage pair on the
mirror side in triode at 1.62 V and -40 C and narrowed the window there by
about 1.3 mV (failure_window_gain_triode.rst). With 31 kohm the drop lies
between 0.48 and 0.90 V at the sign-off corners and the crossings. In the same versions, a 34 kohm REF_LO tap
took the kick of the lower pair and delayed BELOW by 2 ns more than ABOVE, so
the reference string now uses the sense unit.

The table below gives the results of the ``window`` bench (schematic) at each
corner with the 31 kohm loads. Each threshold is given as read on the rising
and then the falling common mode.

=========  ============  ============  ==========  ========  =======
Corner     Upper (mV)    Lower (mV)    thr_err_mv  delay_ns  iq_ua
=========  ============  ============  ==========  ========  =======
tt         914.8, 913.9  885.1, 884.2  1.06        6.49      237
ss_hot     914.8, 913.9  885.3, 884.3  1.15        7.56      210
ss_cold    914.9, 913.7  885.4, 884.2  1.30        7.78      144
ff_cold    914.7, 914.0  884.8, 884.1  1.03        5.50      291
=========  ============  ============  ==========  ========  =======

About 0.5 mV of the error comes from the reference current through the
bench's 100 ohm VCM source, and the comparator's lag on the slow ramp splits
the rising and falling readings by about 0.9 mV. The five crossings of
crossings/crossings.toml read 0.97 to 1.46 mV (worst ss_cold_lowrc). With 30
mismatch samples at tt (``window`` bench, schematic), the worst threshold
error is 3.25 mV, the highest upper threshold 917.9 mV and the lowest lower
threshold 882.0 mV, with a standard deviation of 1.1 mV (upper) and 1.3 mV
(lower). With the 23 kohm loads the same run read 3.54, 917.7 and 882.0 mV.

The window loads the outputs a little more than before. At tt the ``cm``
bench reads 3.0 mV (2.6 mV before) and 11.6 mV at the worst of its 30
samples, the ``thd`` bench reads -72.0 dBc and 6.46 mW, and at ss_hot THD is
-64.8 dBc (-66.3 dBc before), all from the schematic. The ``selftest`` bench
(schematic) passes at tt, ss_hot, ss_cold and ff_cold with counts of 5, 6, 6
and 5 and recovery times of 119, 159, 159 and 119 ns.

With the 31 kohm loads of preamplifier 2, the ``thd`` bench at tt (extracted
core) reads 6.46 mW and -74.1 dBc, and the ``selftest`` bench (extracted
core) passes at the four corners with a count of 5 and recovery times of
119, 119, 159 and 79 ns.
