======================================
Slow track start of the sampling switch
======================================

1. Failure
==========

The lifting PMOS that holds the track-start kick (XMTP, 0.42 by 0.5 um at
first) made the switch's gate rise so slowly at ss_cold that the bottom
plate only began to follow IN about 9 ns into the 40 ns track. The
``switch`` bench reads R3's on-resistance 7 ns into the track, and read
282 ohm at ss_cold against 300 (``signoff sim`` on the working circuit,
extracted switch). The settle bench's step also settled later: 28.4 ns at
ss_hot against 13.7 ns with the converter's former switch.

2. Cause
========

The gate's early rise is set by the lifting PMOS's current into the gate
node, and that current is three to four times larger at ff_cold
than at ss_cold. The ff_cold case binds, because there the top-plate
kick must stay within 40 mV for the top-plate switch to hold VDD + 0.05 V.
The driver's step settles only after the sampling capacitors, reset to VSS,
have met its outputs, so a late turn-on moves the settling by as much.

3. Fix
======

XMTP is 0.3 um long. Its plate slope is 0.29 V/ns at ss_cold and 0.68 V/ns
at ff_cold, and R3 reads 62.0 ohm at ss_cold (CI run of commit fc37a68).
Tried and not kept:

- Top-plate switches of 240 um with a buf_8 driver read the same settling
  (31.2 ns at ss_cold) and cost 2.6 % of the sampled amplitude.
- A 20 to 30 kohm resistor in series with XMTP narrowed the spread between
  the corners from 3 to 2.4 times, but its inner node was kicked past the
  rails (2.037 V at ff_cold on the drain side, 2.117 V on the source side,
  ``switch_stress`` bench on the schematic).

4. Status
=========

Met. The settle rows hold 21.0, 28.4, 31.2 and 14.8 ns at tt, ss_hot,
ss_cold and ff_cold against 40 ns (CI run of commit fc37a68, extracted
blocks), and the gate passes VDD/2 8.8 ns into the track at ss_cold.
