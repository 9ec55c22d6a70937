=========================================================
Model settling at ff_cold, attempt 4: each output apart
=========================================================

1. Model
========

The fourth attempt modelled each output apart, with its own Miller
integrator and a rise limit that falls with the output voltage, the CM loop
acting on both outputs, and the kick applied to each side.

2. Result
=========

The model was run offline on the block results of one model bench run (the
first drawn core, before the direct track load) and scored with the settle
bench's own measure. The following table gives the spread over its
settings.

=========  ==========================================================
Corner     Model against transistors
=========  ==========================================================
ff_cold    47 to 95 %
tt         not recorded separately
ss_hot     not recorded separately
ss_cold    not recorded separately
=========  ==========================================================

3. Why it misses
================

The last part of the step still settles on the small-signal loop, because
the input pair leaves its limit about 30 % short of the final value. On
transistors the rising output is held by the first-stage current of its own
side (Itail / 2Cc, 0.10 V/ns) until 1 to 2 % of the step, and then lands as
its first-stage node returns to its final value within about 1 ns, which a
slew limit followed by a linear loop does not reproduce.
