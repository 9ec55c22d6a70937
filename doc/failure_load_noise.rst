======================================
Flicker noise of the first-stage loads
======================================

1. Failure
==========

The first noise run gave 42 nV/rtHz at 1 MHz, three times the estimate of
the plan.

2. Cause
========

The four NMOS loads of the first stage (W = 12, L = 0.5) carried about
1.3 mS of gm each on 6 um2 of gate, and their flicker noise at 1 MHz made up
90 % of the output noise.

3. Fix
======

The loads are now L = 1, which halves their gm and doubles their area, and
the noise fell to 27 nV/rtHz (schematic, ``noise`` bench at tt). That is still above the stretch row of
8 nV/rtHz, whose gap is kept in the results table. A further cut needs
more gate area on the loads, and the area adds capacitance to VCTL, which
sets a pole of the CM loop.

4. Second attempt
=================

The loads were lengthened again together with the repair of the CM error
at ff, 1.62 V, 125 C (doc/failure_cm_error_triode.rst). At fixed current
the flicker noise power of a load goes roughly as 1/L^2, whatever its
overdrive. The loads are now W = 48, L = 2, and the ``noise`` bench at tt
(schematic) reads 19.9 nV/rtHz, against 27.2 nV/rtHz before. The output
noise splits as shown below (``.noise`` of the noise deck at tt, schematic,
device contributions added in power).

.. list-table::
   :header-rows: 1

   * - Source
     - W = 12, L = 1 (nV/rtHz)
     - W = 48, L = 2 (nV/rtHz)
   * - Four loads
     - 22.8
     - 14.5
   * - of which flicker
     - 21.2
     - 10.7
   * - RIN, RF and RSH
     - 9.7
     - 9.8
   * - Input pair
     - 9.0
     - 8.3
   * - Total at the output
     - 26.6
     - 19.6

The loads' thermal noise (9.7 nV/rtHz) now matters as much as their
flicker, because their lower overdrive raises their gm. Both can be cut
only by a larger overdrive, which the CM headroom at ff, 1.62 V, 125 C
forbids, or by less load current. The resistors alone exceed the stretch
row of 8 nV/rtHz, so that row needs them near a third of their values with
the amplifier noise cut threefold as well, and the stage-2 current that
drives the smaller feedback network rises about threefold, far past the
power row of 8 mW. The row stays missed and is listed in signoff/pending.
