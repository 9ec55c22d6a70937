==================================
Wake of the drawn bias, START wire
==================================

1. Failure
==========

The first drawing of cgm_bias added 40 to 80 ns to the wake on its
extracted netlist (``wake`` bench, ``signoff sim`` at tt and the slow
corners on the first drawing, every other block as then listed).

2. Cause
========

START carried about 30 fF of wire against the 2 fF that the schematic had
estimated. Its pull-up gives only 0.35 to 1.1 uA, so the extra load
delayed the start of the core after PD falls. TSTART and PD_DELAY, on
similar weak drives, carried more wire than estimated too.

3. Fix
======

The start-up and power-down rows stand above the PMOS rows next to the
pull-up, and the trunks of the slow nodes stand first in the channel,
nearest their rows, with 1.5 um to the next trunk. The extraction then
gives 14.5 fF on START, 17.0 fF on TSTART and 18.5 fF on PD_DELAY
(``signoff extract signoff/cgm_bias.toml``). The wake still takes one more
40 ns clock edge than on the schematic at the slow corners: 259.5 ns, and
279.5 ns for a wake during a supply ramp, against 300 ns (CI run named in
the README, extracted blocks). The ramp recovery at ss_hot reads 99.5 ns,
against 19.5 ns with the bias on its schematic.
