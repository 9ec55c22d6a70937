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

4. Change to the circuit
------------------------

Hand runs of the ss_cold deck of the ``window`` bench on the extracted netlist
showed that more gain-stage current does not reach the limit. Twice the tail
current with the pair and mirror doubled read 12.50 ns, and a wider,
shorter gain pair with three times the current read 11.0 ns, because the gain
node still slews rail to rail and the chain up to the second preamplifier
already lags about 7 ns at ss_cold.

Each output inverter now has a resistor from its output back to the gain
node, so the inverter holds the gain node near its own trip point. The node
moves by tens of millivolts instead of a full swing, and the inverter still
switches where the gain stage balances, so the thresholds are kept. The
changes are listed in the following table.

==========================  ========================================  ===============================
Device                      Before                                    After
==========================  ========================================  ===============================
XRHIFB1-3, XRLOFB1-3        none                                      3 units of 0p69, l=45 (62 kohm)
XMHIFBN/P, XMLOFBN/P        none                                      switch, W=0.5 and 0.42, L=0.15
XMHIINVP, XMLOINVP          W=1 L=0.15                                W=4 L=0.15, 4 fingers
XMHIINVN, XMLOINVN          W=0.5 L=0.15                              W=2 L=0.15, 4 fingers
==========================  ========================================  ===============================

The switch opens the feedback in power-down, where the gain node is held at
VDD and ABOVE and BELOW are low. The wider inverters raise the loop gain
around the gain node. Tails, pairs, strings and preamplifiers are unchanged.
The feedback resistors stand in a row of their own at the top of the
comparator column, with their gain-node ends next to the output stages, which
keeps the gain nodes at 38 and 48 fF of wire. With the same resistors in the
bottom row the gain nodes carried 47 and 55 fF, and the delay at ss_cold read
10.31 ns. The drawn block grows from 58037 to 72129 um2.

5. Figures after the change
---------------------------

The following figures come from ``signoff sim signoff/baikal_drive.toml``
with the extracted window comparator (build/extracted/window_comp_merged.spice).
The mismatch figures are over 30 samples at each corner.

=================================  =======  =======  =======  =======  =========
Figure                             tt       ss_cold  ss_hot   ff_cold  Limit
=================================  =======  =======  =======  =======  =========
delay_ns                           7.47     8.75     8.60     6.38     10
thr_err_mv                         1.00     1.38     1.24     1.04     2
thr_err_mv, mismatch worst         3.52     3.96     4.04     3.49     5
thr_upper_max_mv, mismatch         917.61   917.75   917.69   917.57   920
thr_lower_min_mv, mismatch         881.65   881.37   881.72   881.51   880
iq_ua                              269.7    173.3    235.3    324.8
=================================  =======  =======  =======  =======  =========

Before the change the window bench read an iq of 237.5 uA at tt (hand run of
the tt deck on the extracted block), so the feedback costs about 32 uA, or
0.06 mW of the driver's power. The ``thd`` bench was not rerun.

The wake and selftest benches were run once, at tt, and the window_alone row
at its own three corners, all on the extracted block.

========================================  ==========  =========
Figure                                    Value       Limit
========================================  ==========  =========
wake, pd_current_ua                       0.041       1
wake, pd_window_ua                        0.024
selftest, pass                            1           1
window_alone, thr_lower_err_mv (tt)       0.81        2
window_alone, thr_lower_err_mv (ss_cold)  0.68        2
window_alone, thr_lower_err_mv (ff_cold)  1.09        2
========================================  ==========  =========

The window_alone figures come from ``signoff run signoff/window_comp.toml``,
which passes DRC, LVS and its planted fault.
