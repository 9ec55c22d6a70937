=========================================
Error pair in triode at ff, 1.62 V, 125 C
=========================================

1. Failure
==========

At the crossing ff_lowv_hot (ff, 1.62 V, 125 C, low passives) the ``cm``
bench read an output CM error of 29.3 mV against 20 mV, the ``powerup``
bench never saw the common mode enter the band (t_recover_ns 939.5, the
whole record) and the ``selftest`` bench ended with PASS 0 and a count of
12. The CM loop crossed over at 10.5 MHz there, against 26 MHz at tt
(``stab`` bench). Every figure is from the schematic, crossings/crossings.toml.

2. Cause
========

An ``.op`` of the cm deck at that crossing put VCTL at 1.004 V. The
first-stage loads (W = 12, L = 1, 240 uA each) needed a Vgs of 1.0 V there,
with a Vdsat of 0.40 V, because mobility is low at 125 C. VCTL is the drain
of the error pair device XME1, whose source ETAIL sat at 1.088 V, so XME1
had 82 mV across it against a Vdsat of 0.13 V. In triode it lost its gain,
the CM loop gain collapsed and the loop settled with SENSE at 0.386 V
against REF at 0.400 V.

3. Fix
======

The loads are now W = 48, L = 2 (W/L 24, twice the old 12), and the VCTL
diodes XMD and XMD2 are W = 32, L = 2, so the 1:1.5 ratio to a load device
holds. VCTL falls to 0.81 V at the crossing, and XME1 keeps 0.26 V across
it (``.op`` of the cm deck, schematic). At ss_cold VCTL is 0.78 V under an
ETAIL of 1.41 V, and the error tail keeps 0.21 V (Vdsat 0.10 V). The
results on the schematic at ff_lowv_hot are shown below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Before
     - After
   * - cm
     - vocm_err_mv
     - 29.3
     - 1.65
   * - powerup
     - t_recover_ns
     - 939.5
     - 19.5
   * - selftest
     - pass, count
     - 0, 12
     - 1, 4
   * - stab
     - fc_cm_min_mhz
     - 10.5
     - 27.8

The rows crossing_cm_offset, crossing_recover_ramp and crossing_selftest
hold this point in CI. Each runs once at ff_cold (low passives) with
``at = {vdd = 1.62, temp = 125}``.
