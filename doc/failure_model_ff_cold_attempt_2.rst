================================================================
Model settling at ff_cold, attempt 2: crest current and the kick
================================================================

1. Model
========

The second model takes the stage-2 current at the top of the swing rather
than at rest, adds the charge share of the reset sampling capacitors at the
start of track (the kick), and places the second pole at the summing nodes.
Its parameters come from the block simulations of the model bench at each
corner, and it is the model that the project keeps (model/amplifier.py).

2. Result
=========

The following table gives the model's 0.1 % settling against the settle
bench's transistor step, in three runs of the model bench on the extracted
core.

=========  ===============  ================  ================
Corner     First drawn      Direct track      With the leg
           core             load              switches
=========  ===============  ================  ================
tt         not recorded     4.8 %             5.0 %
ss_hot     not recorded     11.8 %            12.0 %
ss_cold    not recorded     8.6 %             9.2 %
ff_cold    32.5 %           35.1 %            40.2 %
=========  ===============  ================  ================

The first column comes from ``signoff sim signoff/baikal_drive.toml model``
on the first drawn core, where ff_cold gave 10.90 ns against 8.23 ns and
the other corners met the row within 1 to 12 %. The second comes from the
reference run of doc/datasheet.rst after the direct track load of
doc/failure_stab_track_load.rst (11.12 ns against 8.23 ns at ff_cold). The
third comes from the CI run of commit b87ae4f, after the high range's leg
switches added their capacitance at the summing nodes (10.89 ns against
7.77 ns at ff_cold).

3. Why it misses
================

The sampling capacitors, reset to 0 V, meet the outputs about 1.5 ns after
the step. At ff_cold the transistor output ends its last 5 % with a time
constant of 0.55 ns, while the small-signal closed loop gives 1.4 to 1.7 ns.
The model holds the kick only as a charge share at one instant, so its
landing stays on the small-signal loop and lands late. The same step taken
10 ns into track, with no capacitor connected during the settling, agrees
within 8 % (12.2 ns on transistors, 13.2 ns in the model).
