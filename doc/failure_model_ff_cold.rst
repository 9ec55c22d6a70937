==========================================
Model settling at ff_cold, with the kick
==========================================

1. Failure
==========

The model's 0.1 % settling time agrees with the settle bench within 5 to
12 % at tt, ss_hot and ss_cold, but at ff_cold it gives 11.12 ns against
8.23 ns on transistors, 35.1 % against the specification's 15 %. The
figures come from the model bench on the extracted core, in the reference
run of doc/datasheet.rst.

2. Cause
========

The figures of this section come from runs of the settle deck and the
model bench's decks by hand, with the run folders' start-up file, at
ff_cold on the extracted core, before the direct track load. The settle
bench steps the input at the start of a track phase, so the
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

The following table lists the recorded attempts at ff_cold. Attempts 3 to 5
were run offline on the block results of one model bench run, scored with
the settle bench's own measure. Attempt 2 gave 32.5 % before the direct
track load (doc/failure_stab_track_load.rst) and gives 35.1 % with it.

=====  ==========================================================  ===========
No.    Model                                                       ff_cold
=====  ==========================================================  ===========
1      stage-2 current at rest, poles behind the integrator         63.7 %
2      stage-2 current at the top of the swing, kick at track       32.5 %
       start, second pole at the summing nodes
3      zero and poles moved between forward and feedback path,      20 to 77 %
       kick delayed by 0.5 to 2 ns with and without its DM share
4      each output apart, with its own Miller integrator, a rise    47 to 95 %
       limit that falls with the output voltage, the CM loop on
       both outputs and the kick per side
5      two nodes a side: first-stage node (C1, g1), Rz and Cc,      46 to 123 %
       gm5 with cut-off and the source current against the
       output voltage, the switch closing 1.2 to 2.5 ns after
       CLK through 190 to 360 ohm, CM current into both
       first-stage nodes
=====  ==========================================================  ===========

Attempt 5 took five more block figures (gm5, the first-stage node
admittance, the output node in hold, and the sampling switch's closing time
and peak current), and gave 26, 1, 36 and 123 % at tt, ss_hot, ss_cold and
ff_cold, because its falling output then settled on the CM loop, which it
held only as a transconductance at the CM crossover. With the CMFB's
measured current against the output CM (fast and slow halves) and the output
conductance measured at rest, it gave 16, -8, 28 and 106 %, and with Rz
swept from 1/gm5 to the value of the fitted zero, 46 to 123 % at ff_cold. As
the first-stage current falls near the end of the step, the voltage across
Rz falls with it and pulls the output back, so the macromodel's landing
stays slower than the transistors'.

Every setting of attempt 3 that brings ff_cold nearer moves tt or ss_cold
past 15 %, because the 0.1 % time of a step that overshoots near the band
jumps with small changes of the landing. In attempt 4 the last part of the
step still settles on the small-signal loop, because the input pair leaves
its limit about 30 % short of the final value. On transistors the rising
output is held by the first-stage current of its own side (Itail / 2Cc,
0.10 V/ns) until 1 to 2 % of the step, and then lands as its first-stage
node returns to its final value within about 1 ns. Attempt 2 is kept, and
the row stays in signoff/pending with its figure.

4. Fix
======

None yet. The two-node macromodel of attempt 5 is the nearest to the
circuit, but no block figure tried so far gives the transistors' landing
at ff_cold. The row stays in signoff/pending with its figure from the
reference run of doc/datasheet.rst (35.1 %).
