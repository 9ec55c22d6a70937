=====================================
Input-pair tail headroom at sf, -40 C
=====================================

1. Failure
==========

The ``op`` bench on the extracted core read a stage-1 tail Vsd of 0.136 V at
the crossing sf_lowv_cold (sf, 1.62 V, -40 C), below the 0.15 V of the row
review_tail_headroom. \|Vgs1\| was 1.083 V with the summing nodes at
0.401 V. The same run read 0.155 V at ss_cold_lowrc, and the sign-off
corner ss_cold read 0.177 V. At sf_lowv_cold the ``stab`` bench read a CM
loop gain at 10 Hz of 23.95 dB, close to the 20 dB of the row
review_cm_lf_gain, because the tail's output resistance closes the
positive CM loop (doc/cm_loop_nyquist.rst).

2. Cause
========

The tail keeps VDD less the summing-node level less \|Vgs1\|. At sf,
-40 C the pair (W = 360, L = 0.22) ran at 1.083 V, 19 mV above its
figure at ss_cold_lowrc and 40 mV above ss_cold. The length of 0.22 was
chosen for the DM loop gain (doc/failure_pair_length.rst), so the
threshold could not be lowered by a shorter pair without giving that gain
back.

3. Options
==========

Each option was tried on the extracted netlist, edited by hand in the
schematic and the merged netlist alike, with the ``op`` bench at the
crossings, ``settle`` at ss_hot, ``stab`` at tt and at sf_lowv_cold and
``noise`` at tt. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Variant
     - Tail Vsd at sf_lowv_cold (V)
     - Settle at ss_hot (ns)
     - DM loop gain at tt (dB)
     - pm_dm at tt (deg)
     - Noise at tt (nV/rtHz)
   * - As drawn (pair W = 360, RSH l = 3.14)
     - 0.136
     - 30.5
     - 35.9
     - 95.7
     - 19.9
   * - RSH at l = 2.2 (summing nodes at 0.366 V)
     - 0.169
     - 32.4
     - 34.5
     - 95.2
     - 21.5
   * - Pair at W = 720
     - 0.171
     - 29.7
     - 35.5
     - 91.0
     - 18.9

The ``op`` deck at sf_lowv_cold alone also gave 0.159 V with the pair at
L = 0.2 and 0.198 V at L = 0.18, at W = 360. A lower summing-node level
cuts the feedback factor from 0.333 to 0.305, which slows settling, lowers
the DM loop gain by 1.4 dB and raises the noise by 8 %. A shorter pair
loses DM loop gain through its gds. The tail's own W/L does not move its
Vsd, which is set by the summing nodes and \|Vgs1\|.

4. Fix
======

The input pair is now W = 720, L = 0.22, drawn as 32 fingers of 22.5 um in
the same common-centroid array. In weak inversion the doubled width
lowers \|Vgs1\| by 33 mV. The pair's gate capacitance doubles, and the
summing-node pole costs about 5 degrees of pm_dm, which has more than
30 degrees to spare. Its larger gm and gate area shorten the settling and
lower the flicker noise. The core's area is unchanged (50,267 um2),
because the pair row is still shorter than the VBP row.

The figures after the change come from the extracted core, ``op`` and
``stab`` benches, and are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail Vsd (V)
     - \|Vgs1\| (V)
     - CM loop gain at 10 Hz (dB)
   * - sf_lowv_cold
     - 0.171
     - 1.050
     - 30.2
   * - ss_cold_lowrc
     - 0.191
     - 1.030
     - 31.2
   * - fs_lowv_cold
     - 0.292
     - 0.929
     - 38.4
   * - ss_cold
     - 0.212
     - 1.009
     - 35.0
   * - tt
     - 0.536
     - 0.864
     - 41.3

At the sign-off corners the DM loop gain at 10 Hz reads 32.6 dB (ss_hot)
to 38.0 dB (ss_cold), pm_dm 89.0 to 96.9 degrees, settling 30.2 ns at
ss_hot, THD -65.8 dBc at ss_hot and noise 18.9 nV/rtHz at tt (extracted
core). The row review_tail_headroom keeps the tail at 0.15 V or more at
the four sign-off corners in CI and at the five crossings of
crossings/crossings.toml. The process of a row cannot be changed by its
``at`` option, so sf_lowv_cold itself is checked by ``make crossings``.
