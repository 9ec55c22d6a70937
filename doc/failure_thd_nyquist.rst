======================================
Third harmonic near Nyquist at ss_hot
======================================

1. Failure
==========

A 1 Vpp differential output tone at 5.86 MHz (15 cycles in a coherent
32-sample record) read -56.70 dBc in the low range and -53.68 dBc in the
high range at ss_hot, against -60 dBc (``thd`` bench with the records near
Nyquist, ``signoff sim``, extracted core, commit 95163dc). The third
harmonic set both figures. The stage-2 NMOS carried 0.274 mA at the
+0.25 V crest of OUTP in the low range and 0.254 mA in the high range
(``op`` bench, same commit), below the 0.3 mA floor of the current budget.

2. Cause
========

Stage 2 is class A, and at the crest its NMOS gives up the feedback
network's signal current, about 0.3 mA. The stage-2 sources took their
current from the threshold-referenced branch alone, Vth over a res_high_po,
which falls by a fifth from tt to ss_hot while the feedback current barely
moves. The stage-2 NMOS therefore kept 0.53 mA at rest and 0.27 mA at the
crest at ss_hot, against 0.68 and 0.38 mA at tt, and its transfer was
strongly curved over the swing. The loop gain at 5.86 MHz is only 18.8 dB
(low range) and 16.1 dB (high range) at ss_hot (``stab`` bench), so it
removes little of that curvature.

3. Fix
======

Two units of the VBP2 branch's ten threshold-referenced units were replaced
by a constant-gm share, two NMOS of W = 3.5 on VBN (about 34 uA at tt). The
constant-gm current holds from tt to ss_hot and falls at ss_cold, where the
threshold-referenced current holds, so the mix lifts ss_hot most for the
power it adds at tt. The table below compares the cases that were run on
copies of the cells, on the schematic, at ss_hot (records near Nyquist and
the operating point at tt for the power, by hand with the run's own start-up
file).

.. list-table::
   :header-rows: 1

   * - Case
     - Low range (dBc)
     - High range (dBc)
     - Power at tt (mW)
   * - As landed
     - -57.7
     - -54.8
     - 6.60
   * - Cc 1.5 pF
     - -60.5
     - -57.1
     - 6.60
   * - Stage-2 current 1.25 times, threshold-referenced alone
     - -66.5
     - -63.8
     - not run
   * - Constant-gm share of 30 uA
     - -65.4
     - -62.6
     - 7.14
   * - Constant-gm share of 30 uA, Cc 2.0 pF
     - -66.3
     - -63.5
     - 7.14
   * - Constant-gm share of 30 uA, Cc 1.5 pF
     - -67.5
     - -64.4
     - 7.14
   * - Constant-gm share of 34 uA (built)
     - -66.4
     - -63.7
     - 7.31

A smaller Cc gave 1 to 3 dB, against 8 to 9 dB for the stage-2 current,
and it raises the sampled noise bandwidth, so Cc stays at 2.7 pF. The
figures of the built circuit on the extracted core are in the datasheet.
