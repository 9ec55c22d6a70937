Window gain stage in triode at 1.62 V and -40 C
===============================================

1. Failure
----------

The ``window`` bench (schematic) at the five crossings of
crossings/crossings.toml read a threshold error of 2.27 mV at sf_lowv_cold
(sf, 1.62 V, -40 C) and 2.14 mV at ss_cold_lowrc (ss, 1.62 V, -40 C, low
passives), against the 2 mV of row review_window_threshold. Both windows
were narrowed. At sf_lowv_cold the upper threshold read 913.58 and
912.73 mV and the lower 885.33 and 886.24 mV, with a delay of 7.18 ns and
an idle current of 193 uA. The four sign-off corners read 1.04 to 1.56 mV.

2. Cause
--------

A DC sweep of the common mode found each comparator's static trip, and an
operating point was taken there (same models and corner settings as the
``window`` bench). At sf_lowv_cold the gain stage pair on the mirror side
(XMHIIN3R, XMLOIN3R) was in triode with a Vds of 93 mV against a Vdsat of
134 mV. The pmos mirror diode needs a Vsg of 1.22 V there, so the mirror
node sits at 0.40 V. The pair's gate is at the level of preamplifier 2,
only 0.45 V below VDD, and its source at 0.31 V.

The triode side loses gain, so preamplifier 2 must be unbalanced by 26 mV
at the trip instead of 5 mV at tt. That is an offset of 1.2 to 1.5 mV at
the outputs with the same sign in both comparators. SENSE drives the left
pair of the upper comparator and the right pair of the lower one, so both
thresholds moved toward the centre of the window. The pair needs a load drop larger than
the mirror's Vsg less its own Vth. The drop of the resistor-tailed
preamplifier follows VDD less an nmos Vgs instead, so the two part most at
low supply and cold, where the pmos threshold is highest.

The table below gives, for the upper comparator at its static trip, the
margin Vds - Vdsat of the mirror-side pair, the load drop of preamplifier
2 and the static thresholds, before and after the fix. The lower
comparator reads the same margins within 2 mV. The ideal static
thresholds are 914.5 and 884.5 mV, because the reference current drops
about 0.5 mV across the bench's 100 ohm VCM source.

==============  ==============  ============  =================  =================
Corner          Margin (mV)     Drop (V)      Before (mV)        After (mV)
==============  ==============  ============  =================  =================
tt              150 / 302       0.51 / 0.69   914.36, 884.87     914.46, 884.76
ss_hot          105 / 222       0.39 / 0.52   914.21, 885.14     914.42, 884.93
ss_cold         40 / 173        0.44 / 0.60   914.09, 885.21     914.37, 884.92
ff_cold         223 / 411       0.63 / 0.85   914.42, 884.66     914.46, 884.62
ff_lowv_hot     48 / 157        0.35 / 0.48   913.84, 885.31     914.21, 884.94
sf_lowv_cold    -39 / 100       0.45 / 0.62   913.25, 885.95     914.32, 884.89
fs_lowv_cold    94 / 221        0.42 / 0.58   914.08, 885.13     914.29, 884.92
ss_cold_lowrc   -4 / 122        0.41 / 0.56   913.43, 885.63     914.13, 884.93
ff_cold_highrc  272 / 468       0.67 / 0.90   914.58, 884.73     914.60, 884.71
==============  ==============  ============  =================  =================

3. Fix
------

The loads of preamplifier 2 (XRHILOAD2L, XRHILOAD2R, XRLOLOAD2L,
XRLOLOAD2R) were lengthened from res_high_po_0p69 l = 50 (23 kohm) to
l = 68 (31 kohm). The tail resistor is unchanged, so the current and the
power stay the same and the drop grows by 36 %. The length balances three
margins, which after the fix are at least 100 mV for the mirror-side pair
(sf_lowv_cold), 108 mV for the gain stage tail (fs_lowv_cold) and 109 mV
for the preamplifier 2 pair (ff_cold_highrc). The gain of preamplifier 2 at
the trip rises from 4.6 to 5.9 at tt.

The next table gives the results of the ``window`` bench (schematic) after
the fix. Each threshold is given as read on the rising and then the falling
common mode.

==============  ==============  ==============  ==========  ========  =======
Corner          Upper (mV)      Lower (mV)      thr_err_mv  delay_ns  iq_ua
==============  ==============  ==============  ==========  ========  =======
tt              914.76, 913.94  885.06, 884.17  1.06        6.49      237
ss_hot          914.80, 913.85  885.32, 884.30  1.15        7.56      210
ss_cold         914.86, 913.70  885.39, 884.16  1.30        7.78      144
ff_cold         914.67, 913.97  884.83, 884.08  1.03        5.50      291
ff_lowv_hot     914.40, 913.76  885.13, 884.44  1.24        5.68      310
sf_lowv_cold    914.67, 913.76  885.21, 884.24  1.24        6.85      176
fs_lowv_cold    914.64, 913.68  885.28, 884.27  1.32        6.72      164
ss_cold_lowrc   914.44, 913.54  885.23, 884.29  1.46        6.25      205
ff_cold_highrc  914.98, 914.03  885.07, 884.07  0.97        7.19      210
==============  ==============  ==============  ==========  ========  =======

Before the fix, the crossings read 1.59 (ff_lowv_hot), 2.27
(sf_lowv_cold), 1.50 (fs_lowv_cold), 2.14 (ss_cold_lowrc) and 0.93 mV
(ff_cold_highrc). What remains of the error is mostly the bench's VCM
source (0.5 to 0.6 mV) and the comparator's lag on the 0.05 mV/ns ramp,
which splits the rising and falling readings by about 0.9 mV.

The idle current at tt fell from 252 to 237 uA. The bench reads it with
the common mode at 0.86 V, where the lower comparator is switched and the
lower level of preamplifier 2 now starves its gain stage tail. The
threshold and delay are not affected, because the fast ramps start from
the same state. With 30 mismatch samples at tt (``window`` bench,
schematic), the worst threshold error is 3.25 mV, the highest upper
threshold 917.9 mV and the lowest lower threshold 882.0 mV.

The ``thd`` bench at tt (extracted core, schematic window) reads 6.46 mW and
-74.1 dBc, as before. The ``selftest`` bench (extracted core, schematic
window) passes at tt, ss_hot, ss_cold and ff_cold with a count of 5 and
recovery times of 119, 119, 159 and 79 ns.
