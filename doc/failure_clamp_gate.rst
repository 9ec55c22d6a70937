===================================
Clamp output gate: drop and leakage
===================================

1. Failure
==========

The first output gate of out_clamp was a 40 um PMOS (four 10 um fingers, L = 0.15 um) beside a 4 um NMOS. In the clamp's block testbench it left each output 104 mV below VDD at ff_cold with the 1.5 mA feedback current drawn, and 113 mV at ss_cold with 1 mA, against a few tens of mV required. Widened to 100 um at the same length, the gate met the drop but leaked 2.7 uA into each output when off at ff, 1.98 V, 125 C.

2. Cause
========

The pfet_01v8 gives about 3.3 kohm um when fully on at 1.8 V and 27 C, so 40 um is near 80 ohm and several times too weak. The TG NMOS adds nothing near VDD because its gate drive vanishes there. At the minimum length, drain-induced barrier lowering sets the off current of a wide PMOS, and it rises steeply with temperature.

3. Fix
======

Each gate is now six 20 um PMOS fingers at L = 0.18 um. The longer channel cuts the off current about 60 times for about 17% more resistance, which the extra width recovers. The first-stage switches were widened from 3 um to 6 um in the same pass, because 3 um left A1P at 82 mV at ss_cold with 0.3 mA.

The figures below come from a block testbench of the schematic that was run while the clamp was designed and is not kept in the project (DC operating point and a 1 MHz AC probe, outputs at 0.9 V and first-stage nodes at 0.6 V when off) are listed below.

=========  ==========  ==============  =======  ============  ========  =======
Corner     Output Ron  Output drop     A1 Ron   A1 at 0.3 mA  Output C  A1 C
=========  ==========  ==============  =======  ============  ========  =======
tt         32 ohm      16 mV (0.5 mA)  130 ohm  39 mV         58 fF     4.5 fF
ss_cold    41 ohm      41 mV (1 mA)    130 ohm  39 mV         63 fF     4.8 fF
ff_cold    26 ohm      39 mV (1.5 mA)  73 ohm   22 mV         52 fF     4.0 fF
=========  ==========  ==============  =======  ============  ========  =======

The capacitances are those of the clamp when off. The off current into each output at 125 C is 1.9 nA at ss, 1.62 V, 7 nA at tt, 1.8 V, and 48 nA at ff, 1.98 V. At ss_hot the first-stage switch holds A1P at 61 mV with 0.3 mA, which still keeps the stage-2 NMOS off.
