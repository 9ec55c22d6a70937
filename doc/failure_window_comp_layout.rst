Window comparator delay on the drawn block
==========================================

1. Failure
----------

With the drawn window comparator extracted (layout/window_comp.tcl, wire
capacitance only), the ``window`` bench at tt read a delay of 11.33 ns on the
0.5 mV/ns ramp, against 5.91 ns from the schematic and the 10 ns limit of
review_window_delay. At ss_cold and ss_hot it read 13.69 and 13.28 ns. The
same lag moves the thresholds read on the slow ramps outward, so the lower
threshold at tt fell from 884.28 mV (schematic) to 883.71 mV, and over the 30
mismatch samples window_lower_mismatch read 880.37 mV at tt and 879.80 mV at
ss_cold, where it fails its 880 mV limit. The threshold error over the samples
read 4.71 mV at tt and 5.31 mV at ss_cold, against 5 mV.

2. Cause
--------

The schematic carried wire estimates of 2 to 5 fF a node. The extraction gives
25 to 35 fF on each gain node (HI_GAIN, LO_GAIN) and mirror node, 30 fF on
each second-stage output, 47 fF on each first-stage output and about 90 fF on
SENSE. Every net has an m2 rail in each row that it reaches and an m3 trunk in
the routing channel, and the two sides of each stage ran on neighbouring
tracks.

The gain stage sets most of the delay. Hand runs of the tt deck of the
``window`` bench on the extracted netlist gave the following delays when the
wire capacitors of one group of nets were removed.

=====================================  ==========
Wire capacitors removed                Delay (ns)
=====================================  ==========
none                                   11.73
HI_GAIN, LO_GAIN                       8.82
HI_PRE2L/R, LO_PRE2L/R                 10.54
HI_PRE1L/R, LO_PRE1L/R                 10.83
HI_MIRROR, LO_MIRROR                   10.80
SENSE                                  11.07
ABOVE, BELOW                           11.33
every wire capacitor halved            8.85
every wire capacitor                   5.91
=====================================  ==========

The gain node adds about 0.1 ns of delay for each fF, because it is a high
impedance node that the 40 uA gain stage must slew near its trip point.

3. Changes to the layout
------------------------

The following steps were taken in the drawing, each with its delay at tt.

=============================================================  ==========
Layout                                                         Delay (ns)
=============================================================  ==========
first cut, loads below the output stages, trunks 0.5 um apart  11.54
loads above the pairs, stage and output trunks 1.5 um apart    11.88
output stages at the top, loads below the pairs                11.73
bias mirror in a row of its own, signal rails 0.26 um wide     11.33
=============================================================  ==========

The spacing cut the coupling between the first-stage outputs from 21 to
15 fF, and the narrow rails took about 5 fF from each gain node, but none of
the steps reaches 10 ns. Halving every wire capacitor would still leave
8.85 ns at tt, and the slow corners run about 20 % slower, so the drawing alone
cannot hold the row.

4. Status
---------

Not fixed. The comparator's delay needs a change in the circuit that leaves
room for the wire capacitance of a drawn block, for example more current in
the gain stage or lower impedance at the gain node, and then the delay, the
threshold and the power-down rows rerun on the extracted block. The review
and window rows stand as read above until then.
