===============================
Output drop of the drawn clamp
===============================

1. Failure
==========

With the clamp drawn, its own bench (benches/clamp.sp, the output carrying
the current that the driver's RF, RSH and RIN draw from it) read an output
drop of 39.87 mV at ff_cold in the high range, against the 40 mV of the
row clamp_out_drop (``signoff run signoff/out_clamp.toml`` on the first
drawing, extracted block).

2. Cause
========

The six 20 um output gates a side had been sized for 1.5 mA, and the high
range draws 1.54 mA at ff_cold. The extraction gives wire capacitance
only, so the rails, vias and trunks of the output path, which add an
estimated 5 to 10 mV at that current, were not in the figure.

3. Fix
======

Eight output gates a side (W = 160, nf = 8). The drop is 28.8, 29.3 and
29.9 mV at tt, ss_cold and ff_cold on the extracted block (CI run of commit
134091e), so about 10 mV stays for the wiring. The inverter drives 0.65 pF
instead of 0.5 pF.
