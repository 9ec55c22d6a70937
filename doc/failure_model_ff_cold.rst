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

Five model structures were tried. Each has its own record, with what was
tried, its figure at each corner and the run that made it. The following
table gives the best figure of each at ff_cold.

=====  ============================================  ===========  =======================================
No.    Model                                         ff_cold      Record
=====  ============================================  ===========  =======================================
1      stage-2 current at rest, no kick              63.7 %       failure_model_ff_cold_attempt_1.rst
2      crest current, kick at track start            32.5 %       failure_model_ff_cold_attempt_2.rst
3      zero and poles moved, kick delayed            20 to 77 %   failure_model_ff_cold_attempt_3.rst
4      each output apart, rise limit per side        47 to 95 %   failure_model_ff_cold_attempt_4.rst
5      two-node macromodel a side                    46 to 123 %  failure_model_ff_cold_attempt_5.rst
=====  ============================================  ===========  =======================================

Attempt 2 is kept in model/amplifier.py, because it is the only one that
holds tt, ss_hot and ss_cold within 15 %.

4. After the stage-2 bias change
================================

The constant-gm share in the stage-2 bias (doc/failure_thd_nyquist.rst)
raised the stage-2 current by about a quarter at ss_hot. The transistor
step no longer overshoots: at ss_hot it came within 0.1 % at 14.0 ns,
where the circuit before the change overshot by 7 % at 16 ns and left the
band only at 30.3 ns (``settle`` bench, extracted core). The model keeps
its small-signal landing, so the agreement moved as the table below gives
(model bench, ``signoff sim signoff/baikal_drive.toml model``, extracted
core, commit efa29d8).

=========  ===============  ===============  ==========
Corner     Transistors      Model            Difference
=========  ===============  ===============  ==========
tt         15.72 ns         18.85 ns         20.0 %
ss_hot     14.03 ns         24.50 ns         74.7 %
ss_cold    25.86 ns         27.99 ns         8.3 %
ff_cold    12.84 ns         13.84 ns         7.8 %
=========  ===============  ===============  ==========

The closed loop's AC response, measured by the model bench, gives a linear
step that enters the 0.1 % band at about 16 ns at tt and 21 ns at ss_hot,
so at ss_hot the transistor step lands faster than the small-signal loop
allows. Its last 10 % decays with a time constant near 1.4 ns, against
about 3 ns for the loop, while the outputs' common mode is still returning
from the kick. That is the large-signal interplay of section 2 again, now
at ss_hot instead of ff_cold, and none of the five model structures holds
it.

5. Fix
======

None in the model. The locked limits mark the row as out of reach with
these five records.

6. Status
=========

The converter's sampling switch became a block of the product
(sample_switch), whose gate rises slowly at track start. The sampling
capacitors now meet the outputs several nanoseconds into the step, and the
transistor step lands later than the model's instead of earlier. The row
is then met at every corner, and it has left signoff/pending (model bench,
CI run of commit fc37a68, extracted blocks):

=========  ===============  ===============  ==========
Corner     Transistors      Model            Difference
=========  ===============  ===============  ==========
tt         21.01 ns         18.83 ns         10.4 %
ss_hot     28.42 ns         24.31 ns         14.4 %
ss_cold    31.20 ns         27.71 ns         11.2 %
ff_cold    14.83 ns         13.99 ns         5.6 %
=========  ===============  ===============  ==========

The agreement comes from the new load, not from a better model, and at
ss_hot it stands 0.6 % inside the limit.
