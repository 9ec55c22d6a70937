=============================================
Window comparator current in power-down
=============================================

1. Failure
==========

The first cut of the power-down mode held both gain nodes of the window
comparator (HI_GAIN, LO_GAIN) at VSS, so that ABOVE and BELOW would both be
high in power-down. The ``wake`` bench at tt then read 243.6 uA of supply
current in power-down, 243.56 uA of it in window_comp, against a row of
1 uA (``signoff sim`` on the sources of commit 5e2b89e with the gain nodes
held at VSS, extracted core with the other blocks on the schematic).

2. Cause
========

In power-down the first preamplifiers lose their tails, so their resistor
loads lift the second preamplifiers' gates to VDD, and those of the second
preamplifiers lift the gain stage's gates to VDD as well. Each gain stage
pair then conducts in both directions. A gain node held at VSS draws
current from the mirror diode through the diode side of the pair, the tail
node and the output side of the pair, about 120 uA a comparator.

3. Fix
======

Both gain nodes are held at VDD instead, through a PMOS (W = 0.42,
L = 0.15) on PD_B. The current from a gain node at VDD can only flow into
the mirror diode's drain, which sits at VDD as well, so no path is left.
ABOVE and BELOW are low in power-down. The sequencer ignores them there,
because PD clears it, and a test after the wake waits for its clamp before
it reads them. The same bench then read 0.016 uA in window_comp at tt and
0.011 to 0.042 uA at the other sign-off corners (the CI run named in the
README gives the same figures).
