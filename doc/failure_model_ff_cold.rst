==========================================
Model settling at ff_cold, with the kick
==========================================

1. Failure
==========

The model's 0.1 % settling time agrees with the settle bench within 1 to 12 %
at tt, ss_hot and ss_cold, but at ff_cold it gives 10.90 ns against 8.23 ns
on transistors, 32.5 % against the specification's 15 %. The figures come from
the model bench (``signoff sim signoff/baikal_drive.toml model``) on the
extracted core.

2. Cause
========

The settle bench steps the input at the start of a track phase, so the
sampling capacitors, reset to 0 V, meet the outputs about 1.5 ns after the
step. At ff_cold the transistor output ends its last 5 % with a time
constant of 0.55 ns, while the AC closed loop (112 MHz) and a 0.1 V step at
the same corner give 1.4 to 1.7 ns. The same 1 V step taken 10 ns into
track, where no capacitor is connected during the settling, settles in
12.2 ns on transistors and 13.2 ns in the model, 8 % apart, with matching
waveforms. The fast landing therefore comes from the large-signal
interplay of the kick with the first stage and the CM loop, which the model
holds only as a charge share at one instant.

3. Attempts
===========

The following table lists the three recorded attempts at ff_cold.

=====  ==========================================================  ===========
No.    Model                                                       ff_cold
=====  ==========================================================  ===========
1      stage-2 current at rest, poles behind the integrator         63.7 %
2      stage-2 current at the top of the swing, kick at track       32.5 %
       start, second pole at the summing nodes
3      zero and poles moved between forward and feedback path,      20 to 77 %
       kick delayed by 0.5 to 2 ns with and without its DM share
=====  ==========================================================  ===========

Every setting of attempt 3 that brings ff_cold nearer moves tt or ss_cold
past 15 %, because the 0.1 % time of a step that overshoots near the band
jumps with small changes of the landing. Attempt 2 is kept, and the row
stays in signoff/pending with its figure.

4. Fix
======

None yet. A model with each output and its stage-2 current apart, and the
CM loop acting on the first-stage loads, could hold the interplay.
