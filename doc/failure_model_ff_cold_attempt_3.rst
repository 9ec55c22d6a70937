============================================================
Model settling at ff_cold, attempt 3: zero, poles and delay
============================================================

1. Model
========

The third attempt kept the structure of attempt 2 and moved its zero and
poles between the forward and the feedback path, and delayed the kick by
0.5 to 2 ns, with and without its differential share.

2. Result
=========

These variants were run offline on the block results of one model bench
run (the first drawn core, before the direct track load) and scored with
the settle bench's own measure. The following table gives the spread over
the variants.

=========  ==========================================================
Corner     Model against transistors
=========  ==========================================================
ff_cold    20 to 77 %
tt         past 15 % in every variant that brought ff_cold below 32 %
ss_cold    past 15 % in every variant that brought ff_cold below 32 %
ss_hot     not recorded separately
=========  ==========================================================

The exact figures of each variant at tt and ss_cold were not written down,
only that none held all four corners within 15 %.

3. Why it misses
================

The 0.1 % time of a step that overshoots near the band jumps with small
changes of the landing, so a setting that moves ff_cold's landing earlier
moves the others across the band edge. The variants change the
small-signal loop, while the miss at ff_cold is large-signal.
