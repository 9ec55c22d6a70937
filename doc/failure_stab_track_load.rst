==============================================
Track load of the AC benches at ss_cold
==============================================

1. Failure
==========

The stab bench took its track cases with CLK held high, so that the
sampling switches would join the 2 pF capacitors to the outputs. At ss_cold
the output load read 4.38 pF in both track and hold, against 6.12 and
4.06 pF at tt (the model bench's stages.sp, extracted core), so the track cases there ran without the sampling
capacitors. The same held for the model's parameter decks. The DM phase
margin at ss_cold read 96.9 degrees (``make signoff`` on commit 13b7ce4).

2. Cause
========

The bottom-plate switches are bootstrapped. An operating point cannot
charge the bootstrap capacitors, so with CLK held high the switch gates
settle where the DC paths leave them. At 1.62 V and -40 C that is too low
to turn the switches on. At tt the switches conduct in the operating point
(2.06 pF measured through them), so the noise bench, which runs at tt
alone, keeps its load.

3. Fix
======

The stab bench and benches/model/amplifier.sp hold CLK low, so the network
is in hold, and join each output to four sampling units of its own for the
track cases, with no switch resistance. benches/model/stages.sp measures
the output load the same way. In the reference run of doc/datasheet.rst
(extracted core) the DM phase margin reads 84.3 to 91.4 degrees (91.4 at
ss_cold) and the CM phase margin 68.2 to 70.0 degrees,
because the sampling capacitors load every corner without the switch
resistance's zero. The model's loop fit stops at 500 MHz, where the loop
with the direct load passes -180 degrees.
