=====================
Corner crossing runs
=====================

1. Crossings
============

The four sign-off corners hold process, supply, temperature and passives
together. The crossings below pull them apart inside the specification's
ranges (1.62 to 1.98 V, -40 to 125 C), so that a block that only works
because its worst cases cancel is found. They are the corners of
crossings/crossings.toml, which runs every bench of the project at each of
them with the rows of the specification and the project's own rows. The
run is ``make crossings`` (``signoff run crossings/crossings.toml``). It is
not part of CI, and each figure below names the commit it ran on. Up to
section 8 the core is simulated from its extraction and the other blocks
from their schematics. From section 9 on every block is simulated from its
extraction, as in CI.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ff_lowv_hot
     - ff
     - 1.62
     - 125
     - low
   * - sf_lowv_cold
     - sf
     - 1.62
     - -40
     - typical
   * - fs_lowv_cold
     - fs
     - 1.62
     - -40
     - typical
   * - ss_cold_lowrc
     - ss
     - 1.62
     - -40
     - low
   * - ff_cold_highrc
     - ff
     - 1.98
     - -40
     - high
   * - ff_highv_hot
     - ff
     - 1.98
     - 125
     - low

2. First run
============

The first run on the drawn core was made on commit 3cdfdd6. Three figures
failed or met their row with no margin, all at 1.62 V and -40 C. The table
gives every row at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_lowv_hot
     - sf_lowv_cold
     - fs_lowv_cold
     - ss_cold_lowrc
     - ff_cold_highrc
   * - function (%)
     - at most 0.1
     - 0.0070
     - 0.0083
     - 0.0046
     - 0.0029
     - 0.0026
   * - settle (ns)
     - at most 40
     - 19.1
     - 20.5
     - 20.9
     - 12.6
     - 25.3
   * - pm_dm (deg)
     - at least 55
     - 90.2
     - 99.0
     - 100.2
     - 99.3
     - 99.3
   * - pm_cm (deg)
     - at least 50
     - 65.9
     - 60.8
     - 70.6
     - 58.8
     - 75.6
   * - startup (ratio)
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - cm_offset (mV)
     - at most 20
     - 2.20
     - 2.36
     - 1.05
     - 1.80
     - 0.32
   * - recover_clamp (ns)
     - at most 300
     - 78.9
     - 118.8
     - 118.9
     - 118.8
     - 158.9
   * - recover_ramp (ns)
     - at most 300
     - 19.5
     - **299.5**
     - 139.5
     - 179.5
     - 19.5
   * - thd (dBc)
     - at most -60
     - -65.4
     - -76.5
     - -80.0
     - -81.9
     - -72.9
   * - selftest (PASS)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - review_tail_headroom (V)
     - at least 0.15
     - 0.503
     - **0.136**
     - 0.257
     - 0.155
     - 0.591
   * - review_bias_startup (ratio)
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - review_window_threshold (mV)
     - at most 2
     - 1.59
     - **2.27**
     - 1.50
     - **2.14**
     - 0.93
   * - review_window_delay (ns)
     - at most 10
     - 5.63
     - 7.18
     - 6.84
     - 6.46
     - 6.94
   * - review_switch_900 (ohm)
     - at most 300
     - 69.9
     - 41.0
     - 47.1
     - 55.8
     - 23.9
   * - review_track_charge (pC)
     - at least 1.6
     - 1.67
     - 1.89
     - 1.90
     - 1.68
     - 2.12
   * - review_cm_lf_gain (dB)
     - at least 20
     - 39.4
     - 24.0
     - 37.1
     - 25.5
     - 43.0

The misses were the input pair's tail headroom and the window comparator's
nominal threshold error at the cold, low-supply crossings, and the supply
ramp recovery at sf_lowv_cold, which met its 300 ns row only by the 40 ns
grid of its reading. The CM loop gain at low frequency is lowest at the same
two crossings, because the tail's output resistance falls as its headroom
does (doc/cm_loop_nyquist.rst).

3. Repairs
==========

Two repairs followed the first run. The stage-2 bias (VBP2) came up about
90 ns after stage 1 at the cold, low-supply points, and the CMFB wound up
meanwhile, so the VBP2 output branch of cgm_bias now carries 100 uA
(doc/failure_ramp_recovery.rst). The input pair was widened to W = 720 at
L = 0.22, which lowers its \|Vgs\| and gives the tail back its headroom
(doc/failure_tail_headroom_sf.rst). The window comparator's gain-stage pair
had fallen into triode at 1.62 V and -40 C, and longer preamplifier loads
keep it saturated (doc/failure_window_gain_triode.rst).

4. Run after the repairs
========================

The second run was made on commit 8f25de0 and met every row at every
crossing (SIGNOFF PASS for crossings/crossings.toml). The table gives every
row at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_lowv_hot
     - sf_lowv_cold
     - fs_lowv_cold
     - ss_cold_lowrc
     - ff_cold_highrc
   * - function (%)
     - at most 0.1
     - 0.0041
     - 0.0042
     - 0.0031
     - 0.0013
     - 0.0026
   * - settle (ns)
     - at most 40
     - 19.0
     - 17.9
     - 19.2
     - 12.7
     - 23.7
   * - pm_dm (deg)
     - at least 55
     - 84.2
     - 94.4
     - 95.4
     - 93.5
     - 94.4
   * - pm_cm (deg)
     - at least 50
     - 64.9
     - 65.7
     - 70.6
     - 62.7
     - 75.2
   * - startup (ratio)
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - cm_offset (mV)
     - at most 20
     - 5.16
     - 2.82
     - 0.67
     - 2.59
     - 1.43
   * - recover_clamp (ns)
     - at most 300
     - 78.9
     - 118.8
     - 118.9
     - 78.8
     - 158.9
   * - recover_ramp (ns)
     - at most 300
     - 19.5
     - 99.5
     - 59.5
     - 59.5
     - 19.5
   * - thd (dBc)
     - at most -60
     - -65.0
     - -76.0
     - -79.5
     - -81.5
     - -72.3
   * - selftest (PASS)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - review_tail_headroom (V)
     - at least 0.15
     - 0.560
     - 0.171
     - 0.292
     - 0.191
     - 0.625
   * - review_bias_startup (ratio)
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - review_window_threshold (mV)
     - at most 2
     - 1.24
     - 1.24
     - 1.32
     - 1.46
     - 0.97
   * - review_window_delay (ns)
     - at most 10
     - 5.68
     - 6.85
     - 6.72
     - 6.25
     - 7.19
   * - review_switch_900 (ohm)
     - at most 300
     - 69.9
     - 41.0
     - 47.1
     - 55.8
     - 23.9
   * - review_track_charge (pC)
     - at least 1.6
     - 1.67
     - 1.89
     - 1.90
     - 1.68
     - 2.12
   * - review_cm_lf_gain (dB)
     - at least 20
     - 40.5
     - 30.2
     - 38.4
     - 31.1
     - 43.3

The CM phase margin is lowest at ss_cold_lowrc (62.7 degrees) and the DM
phase margin at ff_lowv_hot (84.2 degrees). The CM error is largest at
ff_lowv_hot (5.2 mV), which the row crossing_cm_offset holds in CI. THD is
closest to its row at ff_lowv_hot (-65.0 dBc).

5. Run after the track-load repair
==================================

The stab bench's track cases now join the sampling capacitors to the
outputs directly (doc/failure_stab_track_load.rst), and the sequencer's
clamp check takes only the last two clamp clocks. The third run was made
on commit 731fe03 and met every row at every crossing (SIGNOFF PASS for
crossings/crossings.toml). Every row other than the two phase margins gave
the figures of section 4 to the digits shown there. The phase margins are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_lowv_hot
     - sf_lowv_cold
     - fs_lowv_cold
     - ss_cold_lowrc
     - ff_cold_highrc
   * - pm_dm (deg)
     - at least 55
     - 79.6
     - 88.9
     - 90.2
     - 87.1
     - 92.1
   * - pm_cm (deg)
     - at least 50
     - 63.4
     - 63.8
     - 69.1
     - 60.6
     - 74.5

The DM phase margin is now lowest at ff_lowv_hot (79.6 degrees) and the CM
phase margin at ss_cold_lowrc (60.6 degrees).

6. Power-down benches
=====================

The power-down benches (``wake``, ``wake_ramp`` and ``selftest_wake``) were
run at the five crossings with ``signoff sim crossings/crossings.toml wake
wake_ramp selftest_wake`` on the sources of commit bc82bfc, and every row
was met. The other benches were not rerun for this mode, because the
drawn core is unchanged. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_lowv_hot
     - sf_lowv_cold
     - fs_lowv_cold
     - ss_cold_lowrc
     - ff_cold_highrc
   * - Supply current in power-down (uA)
     - at most 1, at tt
     - 0.621
     - 0.029
     - 0.029
     - 0.029
     - 0.034
   * - Wake recovery (ns)
     - at most 300
     - 179.5
     - 179.5
     - 179.5
     - 179.5
     - 179.5
   * - Bias 300 ns after the wake (ratio)
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - Wake recovery, PD raised during a supply ramp (ns)
     - at most 300
     - 199.5
     - 199.5
     - 199.5
     - 199.5
     - 239.5
   * - Self-test PASS 300 ns after the wake
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - COUNT of that test
     - at most 7
     - 4
     - 5
     - 5
     - 5
     - 5

The power-down current at ff_lowv_hot is leakage, 0.35 uA of it in the
window comparator and 0.14 uA in the output clamp's switches. The power-down
row is held at tt only.

7. High range
=============

The gain and settle benches, which run both ranges, were run at three
crossings with ``signoff sim crossings/crossings.toml gain settle`` on the
sources of commit 5c02537, and every row was met. The figures are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_lowv_hot
     - ss_cold_lowrc
     - ff_cold_highrc
   * - Gain ratio, high over low range, at 1 MHz
     - 1.94 to 2.06
     - 1.958
     - 1.966
     - 2.027
   * - Gain of the low and high range
     -
     - 0.961, 1.882
     - 0.976, 1.919
     - 0.990, 2.006
   * - Input resistance a side, low and high range (ohm)
     -
     - 870, 420
     - 795, 380
     - 1069, 502
   * - Settling, low range (ns)
     - at most 40
     - 19.1
     - 13.1
     - 23.6
   * - Settling, high range (ns)
     - at most 40
     - 20.7
     - 15.6
     - 30.6
   * - Settled output step, high range (V)
     -
     - 0.967
     - 0.988
     - 1.032

The gain ratio moves with the passives, because the 50 ohm source is fixed
while RIN and RIN2 follow the sheet resistance. It is lowest with low
passives and hot (ff_lowv_hot), 2.1 % under 2.

8. Stage-2 bias with its constant-gm share
==========================================

After the stage-2 bias took its constant-gm share and the start-up got its
delayed hold, the settle, stab, thd, thd_nyq, op and gain benches ran once
more at the five crossings and at ff, 1.98 V, 125 C with low passives
(ff_highv_hot), which was added for the power-down current and the records
near Nyquist. Each ran as ``signoff sim crossings/crossings.toml BENCH`` on
commit 321bbc3, extracted core. The wake and wake_ramp benches ran there on
commit 2c41c12, after the hold of the start-up node was shortened. The
later change of the hold's delay node to a MIM capacitor (commit b04a06a)
moved no wake figure of the sign-off corners by more than 0.1 mV or 0.1 ns
in CI. Every
row was met. The table gives the figures of the new rows and of those that
the change moves.

.. list-table::
   :header-rows: 1

   * - Row
     - ff_lowv_hot
     - sf_lowv_cold
     - fs_lowv_cold
     - ss_cold_lowrc
     - ff_cold_highrc
     - ff_highv_hot
   * - Settling, low range (ns)
     - 12.8
     - 19.4
     - 19.4
     - 10.9
     - 24.5
     - 8.0
   * - Settling, high range (ns)
     - 15.0
     - 25.4
     - 24.9
     - 16.5
     - 30.9
     - 14.2
   * - Sampled error, low range (%)
     - 0.0038
     - 0.0046
     - 0.0032
     - 0.0018
     - 0.0011
     - 0.0032
   * - Sampled error, high range (%)
     - 0.0046
     - 0.0022
     - 0.0003
     - 0.0001
     - 0.0077
     - 0.0054
   * - DM phase margin, low / high (deg)
     - 85.5 / 89.1
     - 89.4 / 91.1
     - 90.3 / 91.9
     - 87.3 / 89.9
     - 93.6 / 94.3
     - 86.2 / 89.9
   * - CM phase margin, low / high (deg)
     - 65.8 / 67.3
     - 64.4 / 68.1
     - 69.5 / 70.9
     - 61.2 / 64.6
     - 75.3 / 76.3
     - 66.9 / 68.2
   * - DM loop gain at 5.86 MHz, low / high (dB)
     - 22.4 / 19.8
     - 20.6 / 18.0
     - 21.0 / 18.4
     - 23.8 / 21.4
     - 19.5 / 16.8
     - 23.3 / 20.6
   * - THD at 0.977 MHz, low / high (dBc)
     - -70.4 / -66.9
     - -77.9 / -74.4
     - -80.6 / -76.8
     - -82.9 / -79.5
     - -74.8 / -71.5
     - -73.3 / -68.9
   * - THD at 5.86 MHz, low / high (dBc)
     - -67.5 / -64.6
     - -69.5 / -66.9
     - -72.9 / -69.8
     - -69.7 / -68.0
     - -70.1 / -66.7
     - -70.9 / -67.0
   * - Tone at 5.86 MHz, low / high (Vpp)
     - 0.981 / 0.966
     - 1.001 / 1.004
     - 1.002 / 1.003
     - 0.994 / 0.982
     - 1.008 / 1.023
     - 0.982 / 0.974
   * - Stage-2 NMOS at rest, low range (mA)
     - 1.041
     - 0.761
     - 0.819
     - 1.037
     - 0.693
     - 1.170
   * - Stage-2 NMOS at the crest, low / high (mA)
     - 0.699 / 0.680
     - 0.445 / 0.421
     - 0.501 / 0.478
     - 0.667 / 0.646
     - 0.420 / 0.395
     - 0.839 / 0.817
   * - Input pair tail Vsd (V)
     - 0.558
     - 0.171
     - 0.291
     - 0.191
     - 0.625
     - 0.909
   * - Power, low range (mW)
     - 8.16
     - 5.72
     - 5.94
     - 7.34
     - 6.44
     - 10.98
   * - Gain ratio
     - 1.9604
     - 1.9994
     - 1.9944
     - 1.9667
     - 2.0275
     - 1.9736
   * - Power-down current (uA)
     - 0.622
     - 0.029
     - 0.030
     - 0.030
     - 0.034
     - 1.105
   * - Wake recovery (ns)
     - 179.5
     - 179.5
     - 179.5
     - 139.5
     - 179.5
     - 139.5
   * - Bias ratio after the wake
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - START lowest after PD falls (V)
     - -0.073
     - -0.038
     - -0.047
     - -0.049
     - -0.048
     - -0.086
   * - Wake during a supply ramp (ns)
     - 199.5
     - 199.5
     - 199.5
     - 199.5
     - 239.5
     - 159.5

THD at 5.86 MHz is lowest at ss_hot of the sign-off corners (-65.5 and
-62.6 dBc in the CI run of commit b04a06a), so ss_hot stays the worst of the
ten corners in both ranges. At ff_lowv_hot and ff_highv_hot the
closed-loop gain is lowest, so the same input gives 0.97 to 0.98 Vpp. The
power-down current at ff_highv_hot is 1.11 uA, all of it leakage (0.64 uA
in the window comparator, 0.23 uA in the clamps and 0.22 uA in the bias).
The gain ratio is lowest at ff_lowv_hot (1.960) and highest at
ff_cold_highrc (2.028).

9. Every block drawn
====================

With cgm_bias, window_comp and out_clamp drawn, every bench of the project
ran at the six crossings on the extracted netlists of all four blocks
(``make crossings``, commit 134091e). signoff printed SIGNOFF PASS, so
every row was met at every crossing. The figures of the rows are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - ff_lowv_hot
     - sf_lowv_cold
     - fs_lowv_cold
     - ss_cold_lowrc
     - ff_cold_highrc
     - ff_highv_hot
   * - Settling, low / high range (ns)
     - 13.2 / 14.7
     - 17.9 / 25.6
     - 19.1 / 24.4
     - 10.6 / 16.2
     - 24.6 / 31.1
     - 7.1 / 14.0
   * - Sampled error, low / high range (%)
     - 0.0043 / 0.0052
     - 0.0071 / 0.0049
     - 0.0024 / 0.0004
     - 0.0021 / 0.0001
     - 0.0019 / 0.0078
     - 0.0039 / 0.0060
   * - DM phase margin, low / high (deg)
     - 84.3 / 88.3
     - 87.1 / 89.3
     - 90.4 / 92.2
     - 86.3 / 89.3
     - 92.3 / 93.5
     - 84.9 / 89.1
   * - CM phase margin, low / high (deg)
     - 65.8 / 67.3
     - 64.1 / 67.6
     - 70.0 / 71.5
     - 61.4 / 64.7
     - 75.1 / 76.1
     - 66.9 / 68.2
   * - CM loop gain at 10 Hz (dB)
     - 39.8
     - 30.6
     - 38.2
     - 31.0
     - 43.2
     - 43.8
   * - Output CM error, low / high (mV)
     - 3.86 / 5.02
     - 2.74 / 4.81
     - 0.59 / 1.68
     - 2.46 / 4.38
     - 1.34 / 2.12
     - 3.58 / 4.47
   * - THD at 0.977 MHz, low / high (dBc)
     - -70.3 / -66.9
     - -74.5 / -71.1
     - -83.1 / -79.3
     - -82.8 / -79.8
     - -74.2 / -70.9
     - -73.5 / -69.0
   * - THD at 5.86 MHz, low / high (dBc)
     - -67.3 / -64.3
     - -66.1 / -62.9
     - -76.4 / -73.8
     - -73.9 / -71.2
     - -68.9 / -65.7
     - -70.5 / -66.8
   * - Stage-2 NMOS at the crest, low / high (mA)
     - 0.687 / 0.668
     - 0.357 / 0.333
     - 0.589 / 0.566
     - 0.682 / 0.661
     - 0.399 / 0.373
     - 0.826 / 0.804
   * - Input pair tail Vsd (V)
     - 0.559
     - 0.173
     - 0.290
     - 0.190
     - 0.626
     - 0.909
   * - Recovery after the clamp (ns)
     - 78.9
     - 118.8
     - 118.8
     - 78.8
     - 158.9
     - 78.9
   * - Recovery after a 1 us ramp (ns)
     - 19.5
     - 139.5
     - 99.5
     - 99.5
     - 19.5
     - 19.5
   * - Wake recovery (ns)
     - 179.5
     - 219.5
     - 219.5
     - 219.5
     - 179.5
     - 179.5
   * - Wake during a supply ramp (ns)
     - 199.5
     - 239.5
     - 239.5
     - 239.5
     - 239.5
     - 199.5
   * - Power-down current (uA)
     - 1.283
     - 0.038
     - 0.037
     - 0.037
     - 0.042
     - 2.341
   * - Window threshold error (mV)
     - 1.55
     - 1.01
     - 1.29
     - 1.60
     - 1.03
     - 0.95
   * - Window delay (ns)
     - 6.95
     - 7.89
     - 7.34
     - 7.05
     - 8.41
     - 7.03
   * - Gain ratio
     - 1.9603
     - 1.9988
     - 1.9948
     - 1.9667
     - 2.0273
     - 1.9736
   * - Power, low range (mW)
     - 8.20
     - 5.43
     - 6.34
     - 7.48
     - 6.42
     - 11.05

The self-test and the self-test after a wake passed at every crossing.
The lowest THD at 5.86 MHz is now at sf_lowv_cold (-66.1 and -62.9 dBc),
where the stage-2 NMOS keeps 0.357 and 0.333 mA at the crest, against 0.445
and 0.421 mA in section 8. The merged netlist of the drawn bias sets it.
The ``bias`` bench at sf_lowv_cold read a VBP2 consumer current of
10.01 uA on the merged netlist and 10.71 uA on signoff's finger-by-finger
extraction, which equals the schematic's (``signoff sim`` on commit
134091e). With the kit's continuous models a device of nf fingers is not
the sum of its fingers away from tt: an NMOS of 8 fingers of W = 2, L = 1
at Vgs = 0.75 V carries 61.3 uA as eight devices and 58.4 uA as one device
of nf = 8 at sf and -40 C, and 57.36 uA both ways at tt. The VBP2
branch mirrors its eight merged units from a single-finger device (XMT3),
so the merge lowers its current there. At the sign-off corners the two netlists of the bias
differ by 1.0 to 1.6 %, and the merge stays in pending
(doc/design_review.rst, D6). The crest stays above
the 0.3 mA floor of the current budget there.
The power-down current at ff_lowv_hot and ff_highv_hot is 1.28 and 2.34 uA,
all of it leakage, of which the window comparator draws 0.96 and 1.81 uA,
against 0.35 and 0.64 uA before its output inverters were widened and
their feedback switches added. The row holds 1 uA at tt only, where the
CI run reads 0.044 uA.
