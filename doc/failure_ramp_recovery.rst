===========================================
Ramp recovery at ss_cold with the new loads
===========================================

1. Failure
==========

After the loads were resized (doc/failure_cm_error_triode.rst), the
``powerup`` bench at ss_cold (schematic) read a recovery of 259.5 ns after
the 1 us supply ramp, against 139.5 ns before. The row recover_ramp (at most
300 ns) still holds, but the design budget of 220 ns for clamp and ramp
recovery is missed. The crossing sf_lowv_cold of crossings/crossings.toml
reads 259.5 ns as well, ss_cold_lowrc 179.5 ns and fs_lowv_cold 99.5 ns
(``powerup`` bench, schematic).

2. Cause
========

At ss_cold the stage-2 sources come up last. Until then the outputs sit
near 0.1 V, the error amplifier holds VCTL at its top (0.85 V, against
0.78 V at rest) and VCS charges to 0.83 V. When the sources start, A1 is
near 0.1 V, the outputs run to 1.51 V, and they come back only as I2 lifts
A1 through Cc. The old loads (W/L 12) let the outputs peak at 1.16 V. With
W/L 24 the same excess of VCTL over its rest value sinks more current,
so A1 stays low longer. Traces were taken from the powerup deck at ss_cold
(schematic), re-run with the run's own start-up file.

3. Attempts
===========

The variants below were run on the same deck at ss_cold, with recovery read
at the clock edges as recovery.py does.

.. list-table::
   :header-rows: 1

   * - Variant
     - Recovery (ns)
     - Peak CM (V)
   * - Loads W = 12, L = 1 (before)
     - 139.5
     - 1.16
   * - Loads W = 48, L = 2 (as built)
     - 259.5
     - 1.51
   * - Slow RC halved again (12.5 kohm)
     - 219.5
     - 1.51
   * - Loads W = 36, L = 1.5, VCTL diode scaled
     - 219.5
     - 1.49
   * - Loads W = 24, L = 1 (W/L 24)
     - 219.5
     - 1.48
   * - Error tail 33 units, VCTL diode 1:1
     - 259.5
     - 1.51
   * - Input pair back at W = 240, L = 0.2
     - 259.5
     - 1.51

Every variant with W/L 24 overshoots to the rail, so the ratio that keeps
the error pair in saturation at ff, 1.62 V, 125 C also costs this
recovery. The loads are kept at W = 48, L = 2 for their noise.

4. Cause on the extracted core
==============================

Once the core was drawn, the ``powerup`` bench on the extracted core read
299.5 ns at the crossing sf_lowv_cold (sf, 1.62 V, -40 C), 179.5 ns at
ss_cold_lowrc, 139.5 ns at fs_lowv_cold and 259.5 ns at ss_cold, one clock
or none from the row. The deck at sf_lowv_cold was re-run with its own
start-up file and with VBP, LOOP, VBP2, VCTL, VCS, A1P and the outputs
saved. The sequence is listed below.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Event
   * - 907
     - The constant-gm core starts and VBP reaches its level. Stage 1 and
       the CMFB run from here on.
   * - 920 to 980
     - With no stage-2 current the outputs sit near 0.02 V. The error
       amplifier holds VCTL at 0.85 V (0.75 V at rest) and VCS charges
       towards 0.80 V.
   * - 980
     - LOOP of the threshold-referenced branch reaches its level.
   * - 990 to 1083
     - VBP2 falls from 1.46 V to its level at 16 mV/ns. The 20 uA of the
       output branch slews the 1.3 pF of the stage-2 gates. Meanwhile the
       wound-up loads pull A1P down to 0.1 V.
   * - 1060 to 1170
     - The stage-2 sources come on with the stage-2 NMOS off, and the
       common mode runs to 1.50 V. It returns only as I2 lifts A1 through
       Cc and VCS discharges.

The wind-up of the CMFB follows from the late stage-2 bias. VBP2 arrives
90 ns after LOOP, because the output branch of cgm_bias is too weak for
the gate load that it drives.

5. Fix
======

The VBP2 output branch of cgm_bias now carries 100 uA instead of 20 uA.
XMN4 has ten units of XMT3 (W = 2, L = 1) instead of two, and XMP4 has
five 8 um fingers (W = 8, L = 0.5 each) instead of one, so the current
density of the diode and of the stage-2 sources is unchanged and so is the
stage-2 current. VBP2 now reaches its level 20 ns after LOOP (at 1002 ns
against 1083 ns at sf_lowv_cold) and the common mode peaks at 1.06 V
instead of 1.50 V (traced deck, extracted core, pair at W = 360). The
extra 80 uA cost 0.14 mW at tt. The CMFB is left as it was, and its slow
path still takes the loads fully off at the high rail.

Faster start-up of LOOP (XMS6 at W = 4) lowered the peak a little further
but gave the same recovery on the 40 ns grid, and was left out.

The recovery figures are listed below (``powerup`` bench, extracted core,
with the input pair at W = 720 of doc/failure_tail_headroom_sf.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (ns)
     - After (ns)
   * - ss_cold
     - 259.5
     - 99.5
   * - tt, ss_hot, ff_cold
     - 19.5, 59.5, 19.5
     - 19.5, 19.5, 19.5
   * - sf_lowv_cold
     - 299.5
     - 99.5
   * - ss_cold_lowrc
     - 179.5
     - 59.5
   * - fs_lowv_cold
     - 139.5
     - 59.5
   * - ff_lowv_hot, ff_cold_highrc
     - 19.5, 19.5
     - 19.5, 19.5

The option ``at`` of a row sets only the supply, the temperature and
parameters, not the process, so sf_lowv_cold cannot be held in CI as a
run of a sign-off corner. The locked row recover_ramp holds ss_cold, where
the same wind-up was read, and every crossing is rerun by
``make crossings``.
