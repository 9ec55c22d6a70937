==================================================
Model settling at ff_cold, attempt 1: rest current
==================================================

1. Model
========

The first model took every figure at the operating point at rest. Slewing
was limited by the stage-1 tail current into Cc, the stage-2 current was the
quiescent current of the stage-2 NMOS, and the second pole, the nulling zero
and the summing-node pole all sat behind the Miller integrator of the DM
loop. The sampling capacitors were not modelled at track start, so the step
saw no kick.

2. Result
=========

The following table gives the model's 0.1 % settling against the settle
bench's transistor step.

=========  ==========================================================
Corner     Model against transistors
=========  ==========================================================
ff_cold    63.7 %
tt         not recorded separately
ss_hot     not recorded separately
ss_cold    not recorded separately
=========  ==========================================================

The ff_cold figure comes from the model bench
(``signoff sim signoff/baikal_drive.toml model --corner ff_cold``) on the
extracted core, on the first drawn core before the direct track load of
doc/failure_stab_track_load.rst. The other corners were read in the same
runs and met the 15 % row, but their figures were not written down.

3. Why it misses
================

The transistor step lands in 8.23 ns at ff_cold, while a model without the
kick of the reset sampling capacitors settles on the small-signal loop alone
and lands far later. The rest current also overstates the stage-2 drive at
the top of the swing.
