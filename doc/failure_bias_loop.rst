Threshold-referenced bias loop margin
=====================================

1. Failure
----------

In the first cgm_bias, the loop that holds an nmos Vgs across XRTHR had 0.8 pF
on its high-impedance node (LOOP) and 10 uA in the sensing device XMT1. Its
loop gain, measured by breaking the loop at the gates of XMT5A and XMT5B, had
about 53 dB at low frequency, crossed unity at 83 to 171 MHz and kept only 36
to 49 degrees of phase margin. A 50 mV supply step made VGS_REF ring for
about 15 ns at tt and ff_cold.

2. Cause
--------

The loop has three gain stages (XMT1, XMT3 into the XMT4 diode, and XMT5A and
XMT5B into the resistor). With the dominant pole at LOOP set by only 0.8 pF, the
crossover came close to the poles at MIRROR and VGS_REF.

3. Fix
------

The capacitor at LOOP was raised to 1.8 pF (MIM, 30 um by 30 um), and the
current in XMT1 was halved to 5 uA, which lowers its gm. The loop now
crosses at 29 to 68 MHz with 63 to 73 degrees of margin. The table below gives
the margin at each corner. These figures come from AC runs of the
schematic with the loop broken as above, made while the block was designed.
Those runs are not kept in the project.

=========  ==============  ==============
Corner     Unity gain MHz  Margin degrees
=========  ==============  ==============
tt         44              68
ss_hot     29              73
ss_cold    39              69
ff_cold    68              63
=========  ==============  ==============

The VBP2 diode (XMP4) sits outside this loop, so the gate load of the stage-2
sources on VBP2 does not change the margin.
