==============================================
Self-test clamp check: ABOVE seen before CLAMP
==============================================

1. Failure
==========

In the logic bench, a part with a dead clamp whose common mode was still above the window when TEST arrived ended its test with PASS high and COUNT 2. The common mode came down into the window 20 ns after CLAMP rose, so ABOVE was never high while the clamp was applied. A self-test started during power-up recovery from the upper rail would pass such a part in the same way.

2. Cause
========

ABOVE reaches the state machine through a two-flop synchroniser, so the value seen in the first HOLD cycle was sampled one cycle before CLAMP rose, and the value seen in the second was sampled at the edge that raised CLAMP. The sequencer set above_seen in every HOLD cycle and therefore accepted both of these samples.

3. Fix
======

above_seen is set only in the third and fourth HOLD cycles, whose samples are taken one and two cycles after CLAMP rose. The outputs of a working clamp reach the rail within a few nanoseconds, so a passing part is still seen 80 ns and 160 ns after the clamp is applied. The logic bench holds the case as "dead clamp, common mode above the window until the clamp", and a part whose ABOVE rises 120 ns into the clamp must still pass.
