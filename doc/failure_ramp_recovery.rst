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
recovery. The loads are kept at W = 48, L = 2 for their noise. The
recovery keeps one clock of margin to the row. A cure that limits VCTL
during start-up, or that starts the stage-2 sources with the stage-1
bias, is left open.
