===================================================
Common-mode loop stability by the Nyquist criterion
===================================================

1. Loop
=======

The CM loop is broken at VCTL by the Tian probes of the ``stab`` bench. With
the CMFB open there, the rest of the amplifier is a positive common-mode
loop: a common-mode rise at the outputs lifts the summing nodes through RF,
the stage-1 tail loses current through its finite output resistance, the
first-stage outputs fall and the outputs rise further. That loop has one
pole in the right half plane (P = 1), so the return ratio T read at VCTL is
real and negative at low frequency, and its phase starts at -180 degrees
instead of 0. The phase then rises towards -90 degrees, as a right-half-plane
pole gives phase lead, and the gain falls through one near 20 to 36 MHz.

2. Criterion
============

The closed loop has Z = P + N poles in the right half plane, where N counts
the clockwise encirclements of -1 by T(jw) as w runs from minus to plus
infinity. The loop is stable only with N = -1, one counter-clockwise
encirclement. Two conditions give it:

1. \|T\| exceeds one where its phase is -180 degrees at low frequency, so
   that the point -1 lies inside the contour. With \|T\| below one there, the
   contour does not enclose -1, N = 0 and Z = 1, and the amplifier latches.
2. The phase at the crossover lies above -180 degrees, so the contour
   closes through the origin without a second, clockwise turn around -1.

The phase margin that ``stab.py`` prints is 180 degrees plus the phase at
the crossover, taken in (-360, 0] degrees. It is therefore the right margin
for this loop. It measures the second condition, and the row
review_cm_lf_gain (``stab.cm_lf_gain_db`` at least 20 dB) holds the first
with a factor of ten to spare. cm_lf_gain_db is \|T\| at 10 Hz, the lowest
frequency of the sweep, worst of the four cases (track and hold, at rest
and at the crest).

3. Figures
==========

The table below comes from the ``stab`` bench on the schematic, at the four
sign-off corners and at the crossing ff_lowv_hot of crossings/crossings.toml
(ff, 1.62 V, 125 C, low passives). T(10 Hz) is the range over the four
cases, whose phase reads -180.0 degrees in every case. N was counted from
the same probe records, by the winding of 1 + T over 10 Hz to 10 GHz and
its mirror image, and is -1 in every case.

.. list-table::
   :header-rows: 1

   * - Corner
     - T(10 Hz)
     - cm_lf_gain_db
     - Crossover (MHz)
     - pm_cm_deg
     - N
   * - tt
     - -108 to -112
     - 40.7
     - 26.7
     - 76.2
     - -1
   * - ss_hot
     - -88 to -94
     - 38.8
     - 19.6
     - 77.1
     - -1
   * - ss_cold
     - -38.4 to -38.8
     - 31.7
     - 21.8
     - 76.1
     - -1
   * - ff_cold
     - -137 to -143
     - 42.7
     - 36.2
     - 75.5
     - -1
   * - ff_lowv_hot
     - -93 to -105
     - 39.4
     - 27.8
     - 71.7
     - -1

4. Margin at low frequency
==========================

The low-frequency gain is lowest at ss_cold, where the stage-1 tail has the
least headroom (0.18 V) and its output resistance, which closes the positive
loop, is lowest. A tail driven into triode there brought the loop gain down
to 11 in an earlier design (doc/failure_tail_triode.rst). The gain also
falls where the error pair leaves saturation, as it did at ff_lowv_hot
before the loads were resized (doc/failure_cm_error_triode.rst).
