=================================================
baikal-drive: fully differential ADC input driver
=================================================

1. Design
=========

baikal-drive is a fully differential, inverting, unity-gain driver in SKY130
for the receive path of a wireline modem. It buffers the line signal into
the bottom-plate sampling network of a 12.5 MS/s converter (2 pF a side)
and settles a 1 V differential step to 0.1 % within 40 ns. The amplifier is
a two-stage PMOS-input Miller amplifier with nulling resistors and
resistive feedback (RIN + 50 ohm source = RF = RSH, noise gain 3). A pin
GAIN selects a second range with a gain of -2, in which a second input leg
RIN2 is switched in parallel with RIN.

The output common mode is held at VCM (0.9 V) by multi-path common-mode
feedback. One error amplifier compares the averaged outputs with VCM and
drives half of every first-stage NMOS load directly (fast path) and the
other half through an RC low-pass near a tenth of the CM loop bandwidth
(slow path). The fast path alone sets the CM loop bandwidth, while the
slow path adds the load current that leaves no latched state at power-up.
A window comparator reports the output CM against 0.885 and 0.915 V, and a
self-test sequencer clamps the outputs to VDD, releases them and counts
clocks until the CM is back in the window.

Every figure below names its run and its source. "Extracted blocks" means
that every block (cgm_bias, driver_core, window_comp, out_clamp and the
two sampling switches, sample_switch) is simulated from its layout
extraction, with parallel fingers merged and shorted dummies left out, and
the rest of the converter's sampling network from the benches' include
(benches/adc_load.inc). "Extracted core", named by a few
figures of earlier runs, means that driver_core alone was simulated from
its extraction and the other blocks from their schematics. signoff still
labels most rows of the reference run "on the schematic", because the kit's
logic cells in the benches (the sampling network's phase logic and the
buffers on ABOVE and BELOW) are simulated from the kit's SPICE netlist,
with no layout extracted. The reference run is the CI run on a clean clone
of commit fc37a68 (``.ci/run`` with an empty HOME), which runs every
configuration in signoff/ at the four sign-off corners. It took 110.6
sampled CPU-minutes and 20.7 minutes on 8 cores. Figures named for the CI
run of commit 11bb3be come from the circuit before the sampling switch of
section 13, with the converter's former switch in the benches.

2. Block diagram
================

The signal path of one side is shown below. The other side is mirrored.

::

   INP --RIN--+-- GP --|> stage 1 --A1P--|> stage 2 --+-- OUTP --> sample_switch, 2 pF
       |      |          PMOS pair       Cc + Rz      |
       RIN2--SW (GAIN)                                |
              |                                       |
             RSH                                      |
              +----------------RF---------------------+

   CM sense (OUTP, OUTN) and VCM --> error amplifier --> VCTL --> fast half of the loads
                                                        '--RC--> slow half of the loads
   window comparator (OUTP, OUTN, VCM) --> ABOVE, BELOW --> sequencer --> CLAMP --> clamps
   constant-gm bias --> stage 1, error amplifier, window
   threshold-referenced branch with a constant-gm share --> stage 2

The blocks are listed in the following table, one SPICE subcircuit each.

===============  ==========================================================
Block            Contents
===============  ==========================================================
cgm_bias         constant-gm core with start-up, and the mixed stage-2 branch
driver_core      amplifier, CMFB, feedback resistors and the high-range leg, drawn in Magic
window_comp      two comparators on divided levels of the CM and VCM
out_clamp        PMOS gates to VDD with NMOS helpers, and first-stage pull-downs
selftest         SystemVerilog sequencer with input synchronisers
sample_switch    the converter's bootstrapped bottom-plate switch, one a side,
                 placed at the sampling capacitors (section 13)
===============  ==========================================================

3. Pins
=======

The analog top (baikal_drive) and the sequencer (selftest) have the
following pins.

============  =========  =======================================================
Pin           Direction  Function
============  =========  =======================================================
VDD           supply     1.62 to 1.98 V
VSS           supply     ground
INP, INN      input      signal, 0.3 V common mode behind 50 ohm a side
OUTP, OUTN    output     to the sampling switches, 0.9 V common mode
VCM           input      0.9 V CM reference, 100 ohm source
CLAMP         input      high: both outputs clamped to VDD
ABOVE         output     output CM above 0.915 V
BELOW         output     output CM below 0.885 V
PD            input      high: power-down of the analog top and the sequencer
GAIN          input      high: gain of -2, low: gain of -1
CLK           input      converter clock, 12.5 MHz
RST_N         input      reset, active low, asserted at once, released on CLK
TEST          input      a rising edge starts a self-test, and so does a high
                         level when the clear is released
BUSY          output     test in progress
DONE          output     test finished, held until the next test
PASS          output     test passed, valid with DONE
COUNT[5:0]    output     clocks from the release to the confirmed window
============  =========  =======================================================

4. Operating conditions
=======================

The specification's ranges and the four sign-off corners are given in the
following table. The slow corners have high passives and ff_cold has low
passives.

==============  =========  =========  ===========  ==================
Corner          Process    VDD (V)    Temp. (C)    Passives
==============  =========  =========  ===========  ==================
tt              tt         1.80       27           typical
ss_hot          ss         1.62       125          high
ss_cold         ss         1.62       -40          high
ff_cold         ff         1.98       -40          low
==============  =========  =========  ===========  ==================

Every bench drives the inputs through 50 ohm at 0.3 V common mode, feeds
CLK through 50 ohm with 100 ps edges, and loads the outputs with the
converter's bottom-plate sampling network of kit capacitors and bootstrapped
switches.

5. Electrical characteristics
=============================

The following table gives every row of the specification at every corner
from the reference run, on the extracted blocks, in the low range (GAIN
low). The margin is taken at the worst corner.

=======================================  ============  ========  ========  ========  ========  ==========
Row                                      Limit         tt        ss_hot    ss_cold   ff_cold   Margin
=======================================  ============  ========  ========  ========  ========  ==========
Settling of a 1 V step to 0.1 % (ns)     at most 40    21.0      28.4      31.2      14.8      8.8 ns
Sampled error after the step (%)         at most 0.1   0.0044    0.0119    0.0144    0.0003    6.9 x
DM loop phase margin (deg)               at least 55   88.2      88.7      90.8      88.3      33.2 deg
CM loop phase margin (deg)               at least 50   70.1      71.4      70.5      68.9      18.9 deg
Output CM error (mV)                     at most 20    1.69      0.25      0.07      2.92      17.1 mV
CM recovery after the clamp (ns)         at most 300   118.9     118.8     158.8     78.9      141 ns
CM recovery after a 1 us ramp (ns)       at most 300   19.5      99.5      139.5     19.5      160 ns
THD, 1 Vpp at 0.977 MHz (dBc)            at most -60   -78.6     -73.5     -77.5     -76.8     13.5 dB
Bias 300 ns after the ramp (ratio)       0.95 to 1.05  1.00      1.00      1.00      1.00      0.05
Self-test PASS                           1             1         1         1         1         met
Power at 1.8 V, 27 C (mW)                at most 8     7.40                                    0.60 mW
Noise at 1 MHz, stretch (nV/rtHz)        at most 8     18.9                                    missed
=======================================  ============  ========  ========  ========  ========  ==========

Recovery times are read at the clock edges, so they carry a 40 ns grid.
The settled output step is 1.004 to 1.021 V, and its final value comes
from an operating point at the stepped input, so a slow tail of any time
constant counts against the band. The output is compared with it up to
0.5 ns before CLK falls, because the opening of the top-plate switches
moves the outputs in every cycle, which no operating point does. The
transient's late value lies within 0.0079 % of that operating point in the
low range. With the stage-2 current of section 8 the step no longer
overshoots, and at ss_hot it settled in 13.7 ns with the converter's
former switch (CI run of commit 11bb3be), against 30.3 ns before that
change. The slow turn-on of the sampling switch (section 13) now puts it
at 28.4 ns there. The noise is an estimate from ``.noise`` with the
sampling network in track, because ngspice has no periodic noise analysis.
The self-test counted 5 clocks at every corner.

The step response at tt and ss_cold, with the model's step beside it, is
shown below. The dip 7 ns (tt) and 11 ns (ss_cold) after the step is the
sampling capacitors, reset to VSS, meeting the outputs as the sampling
switches turn on, and the driver's recovery from it sets the settling.

.. image:: step_response.png

The DM and CM loop gains at tt (track, at rest) are shown below. The CM
return ratio starts at -180 degrees, because the open CM loop has one pole
in the right half plane (doc/cm_loop_nyquist.rst). The track cases join
the sampling capacitors to the outputs directly, because an operating
point cannot charge the switches' bootstrap
(doc/failure_stab_track_load.rst).

.. image:: loop_gain.png

The output CM after the clamp release in the self-test bench is shown
below. The dips every 80 ns are the sampling capacitors, reset to 0 V,
meeting the outputs at each track start.

.. image:: cm_recovery.png

6. Power-down
=============

PD high stops every branch of the analog top. In cgm_bias it holds START
low with the start-up pull-up off, pulls VBP and VBP2 to VDD and VBN to
VSS, empties the loop capacitor of the threshold-referenced branch and
holds its start-up off. The stage-1 tail, the stage-2 sources, the error
amplifier and the window comparator's mirrors then carry no current. The
window comparator opens a switch in each resistor tail and holds ABOVE and
BELOW low. The drawn core has no switch of its own. Its outputs rest near
0.15 V through RF and RSH from the 0.3 V input common mode, its first-stage
outputs near VSS, and VCTL at 0.3 to 0.5 V, where the VCTL diode sinks the
error pair's leakage. The converter may keep clocking.

PD clears the sequencer at once, as RST_N does, without a clock edge. The
clear is released on the second rising CLK edge after PD falls. A test then
starts on the next rising TEST or, if TEST is already high, as if it rose
at the release.

The wake starts from the same pull-up as a supply ramp. The output CM comes
within 20 mV of VCM once the stage-2 bias is up and the reference tap of
the CMFB has recovered from the kick that it takes as the error amplifier's
tail starts (doc/failure_wake_overshoot.rst).

The power-down figures of the reference run, on the extracted blocks, are
given in the following table.
The supply current is the average over the last two clocks of 1 us of
power-down, entered from operation, from the transient. The wake recovery
is read at the clock edges after PD falls.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Supply current in power-down (uA)
     - at most 1, at tt
     - 0.044
     - 0.123
     - 0.039
     - 0.041
   * - Wake recovery, CM within 20 mV (ns)
     - at most 300
     - 179.5
     - 259.5
     - 259.5
     - 139.5
   * - Bias 300 ns after the wake, over its value before PD
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - Wake recovery, PD raised during a 1 us supply ramp (ns)
     - at most 300
     - 199.5
     - 279.5
     - 279.5
     - 159.5
   * - Lowest level of START after PD falls (V)
     - at least -0.3
     - -0.031
     - -0.044
     - -0.030
     - -0.034
   * - Self-test PASS, test started 300 ns after the wake
     - 1
     - 1
     - 1
     - 1
     - 1
   * - COUNT of that test
     - at most 7
     - 5
     - 5
     - 5
     - 5

In the reference run, at ff, 1.62 V, 125 C, the wake recovery is 179.5 ns
(row crossing_wake) and the power-down current 1.28 uA, which is leakage.
At ff, 1.98 V, 125 C the power-down current is 2.34 uA, 1.81 uA of it in
the window comparator, 0.30 uA in the clamps, 0.22 uA in the bias and
0.014 uA in the core, all leakage
(``wake`` bench at ff_highv_hot, ``make crossings``, commit 134091e,
extracted blocks). Before the window comparator's output inverters were
widened and their feedback switches added, it drew 0.35 and 0.64 uA at
these two crossings. The row holds 1 uA at tt only.

As PD falls, the start-up pull-up's gate (about 85 fF) falls with it and
takes its channel charge from START. A second switch holds START until a
delayed copy of PD falls, about 3.6 ns later at ss_hot, so START stays
above -0.1 V, where it once fell to -0.71 V and forward-biased the drains
on it (doc/failure_start_undershoot.rst). In the self-test
case PD rises in the middle of a clamp, and CLAMP is low 30 ns later,
before the next rising clock edge. The test that follows the wake
recovers from its clamp in the same time as the first test (118.9 ns at
tt, 158.8 ns at ss_cold).

The current of each block in power-down is given in the following table
(``wake`` bench, same run).

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - cgm_bias (nA)
     - 10.3
     - 17.7
     - 9.5
     - 10.1
   * - driver_core (nA)
     - 10.1
     - 15.1
     - 11.4
     - 13.4
   * - window_comp (nA)
     - 23.8
     - 83.7
     - 17.5
     - 16.5
   * - out_clamp (nA)
     - 0.19
     - 6.6
     - 0.14
     - 1.0

The wake at tt and ss_cold is shown below.

.. image:: wake.png

7. High range
=============

GAIN high switches a second input leg into each side. RIN2 (res_high_po,
l = 2.35, in the same array as RIN, RF and RSH) runs from the input to an
NMOS switch (W = 40, L = 0.15) at the summing node, in parallel with RIN,
so (RIN || (RIN2 + Ron)) + 50 ohm = RF / 2 and the gain is -2. RF and RSH
are not switched, so the noise gain is 4 and the summing nodes sit at
0.374 V instead of 0.399 V. The switch sits at the summing node, a
virtual ground, so its on-resistance barely moves with the signal. It
adds a gain error, which the leg's length takes up. Two inverters
buffer GAIN for the switch gates. The range may change at any time, with
the converter clock running or stopped. In the low range the open switch's
leg follows the input through RIN2, so no node is left floating.

The high-range figures of the reference run, on the extracted blocks, are
given in the following table. The settle, stab, cm and thd benches run both
ranges in one ngspice session, and each high-range input is set for a 1 V
output step or a 1 Vpp output tone at a gain of 2 (0.515 V and 0.515 Vpp
differential).

.. list-table::
   :header-rows: 1

   * - Row (high range)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain ratio, high over low range, at 1 MHz
     - 1.94 to 2.06
     - 1.9991
     - 1.9976
     - 2.0066
     - 1.9926
   * - Settling of a 1 V output step to 0.1 % (ns)
     - at most 40
     - 20.9
     - 29.5
     - 31.1
     - 13.9
   * - DM loop phase margin (deg)
     - at least 55
     - 90.7
     - 91.0
     - 92.2
     - 91.2
   * - CM loop phase margin (deg)
     - at least 50
     - 71.3
     - 72.6
     - 72.6
     - 70.0
   * - Output CM error (mV)
     - at most 20
     - 2.57
     - 1.32
     - 1.42
     - 3.66
   * - THD, 1 Vpp output at 0.977 MHz (dBc)
     - at most -60
     - -75.5
     - -70.3
     - -74.7
     - -74.0
   * - CM within 20 mV after GAIN rises, tone (ns)
     - at most 300
     - 39.5
     - 39.5
     - 39.5
     - 39.5
   * - CM within 20 mV after GAIN falls, tone (ns)
     - at most 300
     - 39.5
     - 39.5
     - 39.5
     - 39.5
   * - Self-test PASS (COUNT 5 at every corner)
     - 1, at tt
     - 1
     - 1
     - 1
     - 1
   * - Power (mW)
     - at most 8, at tt
     - 7.40
     -
     -
     -
   * - DM loop crossover, lowest case (MHz)
     -
     - 53.6
     - 39.7
     - 38.9
     - 76.5
   * - DM loop gain at 5.86 MHz, lowest case (dB)
     -
     - 18.9
     - 16.3
     - 16.2
     - 21.7

The settled output step reached 1.000 to 1.024 V in the high range, and
the sampled tone 0.970 to 0.997 Vpp, of which the sampling network takes
about 3 % (section 13). The range-change rows are read at the clock edges during the tone,
and the CM never left its 20 mV band at the first edge after either
change. With the clock stopped (``gain`` bench), the CM moved by at most
15.4 mV after a change, so it never left the band. The model's settling of the high range, with the loop fitted to
the high range's own Tian probe, is given beside the transistors' in
section 10.

The input resistance a side (differential drive, ``gain`` bench) and the
input-referred noise (``.noise``, an estimate, because ngspice has no
periodic noise analysis) of the reference run are given in the following
table. The source sees half the input resistance in the high range.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, low range
     - 0.983
     - 0.988
     - 0.991
     - 0.975
   * - Gain, high range
     - 1.966
     - 1.973
     - 1.989
     - 1.943
   * - Input resistance a side, low range (ohm)
     - 956
     - 1130
     - 1052
     - 808
   * - Input resistance a side, high range (ohm)
     - 453
     - 540
     - 499
     - 380
   * - Input noise at 1 MHz, low range (nV/rtHz)
     - 18.9
     -
     -
     -
   * - Input noise at 1 MHz, high range (nV/rtHz)
     - 12.1
     -
     -
     -

After an overload of the line, the outputs clip and the first sample
after the overload ends can be off by a few percent, and the second is
settled. With 1.6 V differential asked of the outputs for several clocks
and a step back to 0.5 V at a track start, the samples after it are off by
the amounts in the following table, in percent of the 1 V full scale
(``make overload``, commit 1e05d67, extracted core). Overload recovery is
therefore two samples in either range.

.. list-table::
   :header-rows: 1

   * - Sample after the overload
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - First, high range (%)
     - 0.014
     - 0.14
     - 3.04
     - 0.007
   * - Second, high range (%)
     - 0.0001
     - 0.00001
     - 0.002
     - 0.00004
   * - First, low range (%)
     - 0.018
     - 0.12
     - 6.01
     - 0.007
   * - Second, low range (%)
     - 0.0002
     - 0.0006
     - 0.005
     - 0.0005

The gain ratio rests on the matching of RIN2 with RIN and RF, and on the
high range's DC loop gain, which is lowest at hot and low-supply corners.
At the six crossings of ``make crossings`` (commit 321bbc3) it reads 1.960
(ff, 1.62 V, 125 C) to 2.028 (ff, 1.98 V, -40 C, high passives), and 1.967
at ss with low passives (doc/crossings.rst).

The range change at tt is shown below. The dips every 80 ns are the
sampling capacitors meeting the outputs at each track start.

.. image:: range_change.png

8. Linearity near Nyquist
=========================

A modem's receive band reaches toward Nyquist, where the loop gain is
lowest and the class-A second stage sets the distortion. At the +0.25 V
crest of a 1 Vpp differential output the stage-2 NMOS of the side at its
crest gives up about 0.3 mA to the feedback network, so its current at the crest
sets the third harmonic. The stage-2 sources take their current from a
branch that mixes the threshold-referenced current (eight units) with a
constant-gm share (about 34 uA at tt). The threshold-referenced current
falls by a fifth from tt to ss_hot, while the constant-gm current holds
there and falls at ss_cold, where the threshold-referenced one holds, so
the crest current stays above 0.4 mA at every corner. Power at tt rose from
6.60 to 7.31 mW with it in hand runs on the schematic
(doc/failure_thd_nyquist.rst).

The figures near Nyquist are given in the following table. THD is read on
the top plates, 15 cycles of 5.86 MHz in a coherent 32-sample record after
an 8-sample lead-in, with the input set for a 1 Vpp differential output
(0.982 to 0.986 Vpp sampled, after the sampling network's 3 %). The rows hold THD at tt and ss_hot in CI,
where the ``thd_nyq`` bench of the reference run reads it on the extracted
blocks, and ``make thd-nyquist`` prints it at ss_cold and ff_cold (commit
5284413, extracted core, with the converter's former switch; not rerun with
the sampling switch). The stage-2 currents come from the ``op``
bench, a replica of the stage-2 NMOS at the operating points of the
extracted blocks at rest and at the crest, and the loop gain at 5.86 MHz
and the crossover from the ``stab`` bench (lowest of its four cases), both
in the reference run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - THD at 5.86 MHz, low range (dBc)
     - at most -60
     - -72.3
     - -66.3
     - -69.5
     - -72.6
   * - THD at 5.86 MHz, high range (dBc)
     - at most -60
     - -69.1
     - -63.5
     - -67.3
     - -69.7
   * - Stage-2 NMOS at the crest, low range (mA)
     - at least 0.3
     - 0.568
     - 0.520
     - 0.446
     - 0.629
   * - Stage-2 NMOS at the crest, high range (mA)
     - at least 0.3
     - 0.544
     - 0.500
     - 0.423
     - 0.602
   * - Stage-2 NMOS at rest, low range (mA)
     -
     - 0.873
     - 0.785
     - 0.729
     - 0.984
   * - DM loop gain at 5.86 MHz, low range (dB)
     -
     - 21.5
     - 19.0
     - 18.8
     - 24.3
   * - DM loop gain at 5.86 MHz, high range (dB)
     -
     - 18.9
     - 16.3
     - 16.2
     - 21.7
   * - DM loop crossover, low range (MHz)
     -
     - 73.4
     - 54.5
     - 53.2
     - 104.7

The third harmonic is the largest at every corner near Nyquist. With
every block extracted (``make crossings``, commit 134091e) the six
crossings read -66.1 to -76.4 dBc in the low range and -62.9 to -73.8 dBc
in the high range, and the worst of the ten corners is sf at 1.62 V and
-40 C in both ranges, where the merged netlist of the bias gives less
stage-2 current (section 12 and doc/crossings.rst, section 9).

THD against frequency across the first Nyquist zone at tt and ss_hot is
shown below. The points from 1.17 to 5.86 MHz come from ``make thd-sweep``
(32-sample coherent records of 3 to 15 cycles, commit 134091e, extracted
blocks with the converter's former switch), and the points at 0.977 MHz from the ``thd`` bench (64 samples) of
the reference run. At ss_hot THD rises from -73.1 dBc at 1.17 MHz to
-66.7 dBc at 5.86 MHz in the low range, and from -69.9 to -63.6 dBc in the
high range.

.. image:: thd_frequency.png

A smaller Miller capacitor would raise the crossover and the loop gain near
Nyquist as well, but the driver's noise is sampled over its whole
bandwidth. A crossover 1.8 times higher gave only 1 to 3 dB of THD at
ss_hot on the schematic, and it would cost the model's SNDR about 2.5 dB
(63.9 to 66.2 dB in the reference run, stretch row 66 dB), so Cc stays at
2.7 pF and the crossover where settling needs it.

9. Mismatch and crossings
=========================

Mismatch runs use 30 fixed-seed samples at tt (reference run, extracted
blocks). Their worst figures are given in the following table.

=================================================  ============  ========
Row                                                Limit         Worst
=================================================  ============  ========
Output CM error (mV)                               at most 20    12.32
Window threshold error (mV)                        at most 5     3.91
Upper window threshold (mV)                        at most 920   917.4
Lower window threshold (mV)                        at least 880  882.4
=================================================  ============  ========

The extracted netlists number the devices differently from the
schematics, so the mismatch draws, and with them these samples, differ
from those of earlier runs. The CI run of commit b04a06a, on the extracted
core, read a worst output CM error of 8.58 mV.

Six crossings inside the specification's ranges (ff at 1.62 V and 125 C, sf
and fs at 1.62 V and -40 C, ss with low passives at -40 C, ff with high
passives at 1.98 V and -40 C, and ff with low passives at 1.98 V and 125 C)
are run by ``make crossings``, outside CI. The run with every block
extracted (commit 134091e) met every row at every crossing, with the
worst settling at 31.1 ns (high range, ff with high passives), the lowest
DM phase margin at 84.3 degrees, the lowest CM phase margin at 61.4
degrees, the lowest tail Vsd at 0.173 V and the longest wake at 219.5 ns
(doc/crossings.rst, section 9). CI holds the crossing at ff, 1.62 V and
125 C at every landing: CM error 3.84 mV, ramp recovery 19.5 ns, wake
recovery 179.5 ns and self-test PASS (reference run).

10. Model
=========

The Python model (model/, numpy and scipy) takes its parameters from block
simulations of the extracted blocks at the same corner in the same run
(benches/model_corner.py with benches/model/amplifier.sp and stages.sp,
and the fits in benches/model_fit.py).
It holds these equations:

* loop gain L = L0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)), fitted to
  the Tian probe, with GBW = L0 fp1 / beta and beta from the output per volt
  injected at the gates;
* stage 1 as Itail tanh(gm1 e / Itail) into Cc = gm1 / (2 pi GBW), from a
  sweep of the pair into held first-stage outputs;
* stage-2 slew 2 I2 / CL, with I2 sourced at the top of the output swing and
  CL measured at the output;
* the sampling capacitors' kick at the start of track, a share Cs / CL of
  the output, and the CM loop restoring it at its crossover;
* static gain error 1 / (1 + L0), and a1, a2, a3 from the DC transfer;
* input-referred noise Sw (1 + fk / f), fitted to ``.noise``;
* the CM return ratio with its fast and slow paths and its right-half-plane
  pole, whose slowest closed-loop pole and share give the doublet.

The model's figures in the reference run are given in the following table.
The settling times are those of the model's step and of the transistor step
of the settle bench, simulated again by the model bench. The model agrees
within 14.4 % at every corner. With the converter's former switch it
missed at tt (22.9 %) and ss_hot (77.9 %, CI run of commit 11bb3be), where
the transistor step landed faster than the small-signal loop allows. The
sampling switch of section 13 now meets the outputs later in the step, so
the transistor step lands 5.6 to 14.4 % later than the model's, and the
row is met by that change of the load, not by a better model. In the high
range, which no row holds, the difference reaches 24.9 % at ff_cold.

=======================================  ========  ========  ========  ========
Figure                                   tt        ss_hot    ss_cold   ff_cold
=======================================  ========  ========  ========  ========
Transistor settling (ns)                 21.01     28.42     31.20     14.83
Model settling (ns)                      18.83     24.31     27.71     13.99
Difference, limit 15 % (%)               10.4      14.4      11.2      5.6
GBW (MHz)                                215       162       157       302
Loop crossover (MHz)                     79.5      60.3      58.0      112.3
Stage-1 slew, differential (V/ns)        0.176     0.164     0.104     0.198
Stage-2 slew, differential (V/ns)        0.221     0.183     0.163     0.269
Static gain error (%)                    1.38      1.66      1.10      1.32
White noise, input (nV/rtHz)             16.9      21.2      16.6      13.5
Flicker corner (kHz)                     208       141       231       275
Slowest CM closed-loop pole (MHz)        18.6      14.3      3.8       24.6
Share of a CM step in that pole          0.56      0.55      0.00      0.57
SNDR, stretch 66 dB (dB)                 64.9      63.9      66.2      65.3
SNR (dB)                                 65.0      64.2      66.4      65.6
THD (dB)                                 -79.3     -75.1     -79.4     -77.0
Driver noise, sampled (uV rms)           192       212       165       180
kT/C noise, differential (uV rms)        64.6      70.1      53.6      60.7
High range: transistor settling (ns)     20.87     29.49     31.11     13.90
High range: model settling (ns)          23.79     31.19     34.15     17.37
High range: difference (%)               14.0      5.8       9.8       24.9
High range: feedback factor              0.249     0.248     0.249     0.251
High range: loop crossover (MHz)         56.5      42.4      41.2      80.6
=======================================  ========  ========  ========  ========

SNDR comes from a 4096-sample coherent record at 12.5 MS/s (331 cycles,
1.01 MHz, 1 Vpp differential at the output) through the static transfer,
with Gaussian noise of the driver's sampled noise and kT/C added. The
driver's noise is an estimate from ``.noise`` integrated through the model's
closed loop, because ngspice has no periodic noise analysis, so the sampled
noise of the clocked circuit is not simulated. The spectrum at tt is shown
below.

.. image:: model_spectrum.png

The parameter files in model/corners come from the model bench of the
reference run at the four corners (``make model-corners``), and ``python3 -m model --corner tt`` prints the model's
figures from them alone. The stage-1 tail current at ss_cold reads 0.38 mA
in the reference run, because the sweep holds the first-stage outputs at
their rest voltage, where the pair nears triode at full steering.

11. Self-test
=============

A rising TEST starts a test, and so does a TEST held high through RST_N
low or PD high, once the clear is released. CLAMP is asserted for four
clocks, then released, and the clocks are counted until ABOVE and BELOW,
each through a two-flop synchroniser, show the CM inside the window for
two clocks in a row. PASS is set only if ABOVE was seen in the third or
fourth clamp clock and the count is at most 7, which is 300 ns from the
release plus the synchroniser and the confirmation. A part that never
recovers ends at COUNT 63 with PASS low. The timing is given in the
following table.

==========================================  ==============================
Event                                       Clocks (80 ns)
==========================================  ==============================
TEST rise to CLAMP                          2 to 3
CLAMP high                                  4
Clamp check (ABOVE sampled)                 clamp clocks 3 and 4
Release to DONE, passing part               COUNT, 5 at every corner
Largest passing COUNT                       7
Timeout                                     63
==========================================  ==============================

The sequencer's own figures from the reference run are given in the
following table.

==============================================================  ===========  ==============
Row                                                             Limit        Reference run
==============================================================  ===========  ==============
Self-checking bench around a model of the analog top (cases)    0 failures   0 of 32
Unknown output bits after reset, Icarus                         0            0 of 1360
Setup slack, slow (ss, 100 C, 1.60 V) and fast corner (ns)      at least 0   4.39 and 4.81
Hold slack, slow and fast corner (ns)                           at least 0   0.32 and 0.12
Violations after detailed routing                               0            0
==============================================================  ===========  ==============

The flow is the stock OpenROAD flow on sky130hd (flow/run.py), with both
corners' Liberty, a 5 % derate and an 80 ns clock. The design has 159
cells on an 80 um by 80 um die. The logic bench found that the clamp check
once accepted ABOVE samples taken before CLAMP rose, so a dead clamp could
pass (doc/failure_clamp_check.rst).

12. Layout
==========

Every block is drawn by its own script in Magic from the kit's device
generators, with dummies at the row ends, a guard ring around every row and
its ports brought to its north edge. The matching of each block is given in
the README. The macro places the four blocks in one row, out_clamp,
driver_core, cgm_bias and window_comp from west to east, and joins them by
m4 tracks in a channel north of them, with 4 um VDD and VSS tracks across
its width and every pin at its west edge. Magic writes its LEF. The
sequencer is a separate hard block from its own flow (80 um by 80 um,
sky130hd), joined to the macro by CLAMP, ABOVE, BELOW and PD at the level
above.

The sizes are given in the following table. Each cell passes the KLayout
and Magic DRC and matches its schematic in LVS, and the macro passes the LEF
check, as the switch does (reference run, one configuration a cell). The
switch is placed at the converter's capacitors, outside the macro
(section 13).

=====================  ===============  ===========  ==========================================
Cell                   Size (um)        Area (um2)   Configuration
=====================  ===============  ===========  ==========================================
driver_core            251 by 244       61,185       signoff/driver_core.toml
cgm_bias               87 by 173        15,052       signoff/cgm_bias.toml
window_comp            252 by 291       73,293       signoff/window_comp.toml
out_clamp              35 by 48         1,675        signoff/out_clamp.toml
baikal_drive (macro)   643 by 323       207,980      signoff/baikal_drive_macro.toml
sample_switch          60 by 56         3,376        signoff/sample_switch.toml
=====================  ===============  ===========  ==========================================

The macro's own row, the output CM error of its flat extraction on its own
bias, read 1.92 mV at tt, 1.56 mV at ss_cold and 2.65 mV at ff_cold against 20 mV (``macro`` bench of signoff/baikal_drive_macro.toml).

Each block's own row, on its extracted netlist alone, is given in the
following table (reference run).

===============  ==========================================  ============  ======  =======  =======
Block            Row                                         Limit         tt      ss_cold  ff_cold
===============  ==========================================  ============  ======  =======  =======
driver_core      Output CM error on bench bias (mV)          at most 20    1.67    2.13     2.55
cgm_bias         Bias 300 ns after a 1 us ramp (ratio)       0.95 to 1.05  1.00    1.00     1.00
window_comp      Lower threshold error on a diode bias (mV)  at most 2     0.81    0.68     1.09
out_clamp        Output below VDD, clamp on (mV)             at most 40    28.8    29.3     29.9
===============  ==========================================  ============  ======  =======  =======

The clamp's output carries the current that the driver's RF, RSH and RIN
draw from it at each corner, up to 1.54 mA at ff_cold in the high range.
The extraction gives wire capacitance only, and the eight output gates a
side leave about 10 mV of the limit for the rails and trunks
(doc/failure_clamp_drop.rst).

The benches simulate each block's extraction with its parallel fingers
merged into devices of nf fingers. The merge is exact at tt, but away from
tt the kit's continuous models do not treat a device of nf fingers as the
sum of its fingers, so the bias currents of the merged netlists differ from
those of the finger-by-finger extraction by 1.0 to 1.6 % at the sign-off
corners and by 6.5 % at sf, 1.62 V, -40 C (``bias`` bench, commit 134091e).
No row has been rerun finger by finger.

.. image:: baikal_drive_layout.png

The blocks are shown below: driver_core, cgm_bias, window_comp and
out_clamp.

.. image:: driver_core_layout.png

.. image:: cgm_bias_layout.png

.. image:: window_comp_layout.png

.. image:: out_clamp_layout.png

13. Sampling switch
===================

The converter samples each driver output through sample_switch, one
bootstrapped bottom-plate switch a side, placed beside its 2 pF sampling
capacitor and not part of the macro. An NMOS switch (W = 20, four fingers)
has its gate lifted to about 0.84 VDD above the bottom plate by a 0.67 pF MIM
capacitor, which is recharged to VDD in hold with its lower plate on VSS and
its upper plate, a floating n-well, pulled to VDD by a PMOS. In track the
lower plate is joined to the bottom plate, so every input current passes
the switch. The gate is discharged through two cascodes in parallel on the
lifted gate: one with its gate on its own drain holds the node below it a
threshold under the gate, so the cascode below that never sees more than
IN, and one gated by VDD finishes the fall below VDD. Every device then
stays within its rating with IN anywhere from VSS to VDD.

The gate rises through a weak PMOS, so at track start the bottom plate
follows it as a source follower at 0.3 (ss_cold) to 0.7 V/ns (ff_cold)
instead of jumping to IN, and the converter's top-plate switches (120 um)
hold the top plates within 34 mV of VDD. HOLD keeps the switch open
whatever T does, and CLAMP drives it in the analog top during the self-test.
T, RST and HOLD each pass a 10 kohm, 18 fF filter, because the converter's
phase buffers overshoot the rails on their edges
(doc/failure_switch_edge_kicks.rst).

The ports are given in the following table.

============  =========  =======================================================
Port          Direction  Function
============  =========  =======================================================
VDD, VSS      supply     1.62 to 1.98 V, shared with the converter
IN            input      a driver output, OUTP or OUTN
BOT           output     bottom plate of the converter's sampling capacitor
T             input      track phase, high while the switch conducts
RST           input      the converter's bottom-plate reset, after the gate is
                         low; it also recharges the bootstrap capacitor
HOLD          input      high: the switch stays open
============  =========  =======================================================

The switch's rows are given in the following table (reference run, the
extracted switch and the converter's phase logic from its SPICE cells). The
stress rows count gate to source, gate to drain and drain to source of every
device of both switches and of the top-plate switches, with IN at VSS, from
0.4 to 1.4 V and at VDD, and HOLD low and then high, with the clock running,
from 50 ohm sources. The junction rows count every source and drain junction
and the floating n-wells. The top plate row is read in the whole circuit,
over the THD record.

===============================================  =============  ========  ========  ========  ========
Row                                              Limit          tt        ss_hot    ss_cold   ff_cold
===============================================  =============  ========  ========  ========  ========
On-resistance, IN 0.4 to 1.4 V, largest (ohm)    at most 100    51.5      86.6      59.2      31.6
THD, switches alone, 5.47 MHz, 16 samples (dBc)  at most -70    -95.2     -96.3     -98.4     -97.1
Device stress (V)                                at most 1.95   1.838     1.654     1.741
Device stress at 1.98 V (V)                      at most 2.03                                 2.024
Junction forward bias (V)                        at most 0.3    0.182     0.141     0.205     0.209
Junction forward bias, supply ramp from 1.2 V    at most 0.3    0.124     0.070     0.124     0.101
Top plate above VDD, low range (V)               at most 0.15   0.028     0.028     0.023     0.027
Top plate above VDD, high range (V)              at most 0.15   0.028     0.028     0.031     0.034
===============================================  =============  ========  ========  ========  ========

The largest stress at ff_cold stands between the gate and CBP (XMTP and
XMCHP) as the gate falls at hold start with IN at VDD, and at tt on the
inverter of HOLD as T's edges couple into HB. The
largest forward bias at every corner is the floating well of XMCHP below
VDD in track at IN = VSS, where the bootstrap capacitor shares its charge
with the gate. During the supply ramp, before the converter's clock runs,
that well lags the supply by up to 0.525 V at ss_cold and 0.518 V at
ff_cold (printed, not a row), beyond the kit's 0.3 V, which stands in
signoff/pending. A read of every device of both switches and of the
top-plate switches over the ``selftest``, ``selftest_wake`` and ``wake``
benches at ff_cold and ss_cold, through the clamp's HOLD edges with IN near
VDD and through power-down and wake (hand runs of the CI run folders of
commit ce6171c with the switches' nets saved, extracted switch), gives at
most 2.024 V of stress and 0.269 V of forward bias, the latter on a
top-plate switch's drain as the outputs wake at ss_cold. The switch draws 4.2 to 5.0 uA from VDD at
12.5 MS/s (``switch_ron`` bench), and the whole converter load, both
switches with the phase logic, 24 to 31 uA (``switch`` bench).

The on-resistance against IN is shown below (``switch_ron`` bench, the
switch alone with IN from an ideal source and 100 uA drawn from the plate).

.. image:: switch_on_resistance.png

The slow track start costs track time. The switch's gate passes VDD/2
3.7 ns (ff_cold) to 8.8 ns (ss_cold) after CLK rises, against 1.1 to
2.4 ns with the converter's former switch, so the driver's step now settles in 28.4 ns
at ss_hot and 31.2 ns at ss_cold, against 40 ns (section 5). The top-plate
switches' drains hold about 3 % of the sampling capacitance, so a sample
is 0.969 to 0.973 of its input. The bottom switch opens 0.7 ns (ff_cold) to
1.8 ns (ss_cold) after the top switch, and the converter's reset follows
the switch's gate by 0.09 ns (ff_cold) to 0.56 ns (ss_cold).

The switch is drawn by layout/sample_switch.tcl in four columns of rows,
with the switch device as four 5 um fingers with dummies below the
bootstrap capacitor, the charging and lifting PMOS in their floating n-well
with its own n-tap ring and a p-tap ring outside, IN at the west edge and
BOT at the east edge. It is 59.8 by 56.4 um, and signoff/sample_switch.toml
signs it off with DRC, LVS, its LEF and the on-resistance row on the switch
alone (86.9 ohm at ss_hot, the worst corner, against 100).

.. image:: sample_switch_layout.png

14. Planted faults
==================

Each fault is a patch that signoff applies to a copy of the project. The
following table gives what caught each one in the reference run.

=========================  ==========================================  =================================================
Fault                      Slip                                        Caught by
=========================  ==========================================  =================================================
slow_path_off              slow halves of the loads on VSS,            recover_clamp, 998.9 ns at tt
                           schematic and layout script
miller_cap_small           Cc drawn 11.5 um a side instead of 36.2,    pm_dm, 8.0 to 14.6 deg, worst at ff_cold
                           schematic and layout script
input_pair_swap            gate of one input pair unit swapped in      LVS of the core
                           the layout script
pass_ignores_clamp         PASS ignores the clamp check                logic bench, 4 failing cases
startup_off_after_pd       hold-down of the bias start-up node on      wake_recovery, 659.5 ns
                           PD_B, so it holds START low in operation,   at every corner
                           schematic and layout script
window_ref_tap_swap        gate of the upper comparator's reference    LVS of the window comparator
                           input on REF_LO, in the layout script
gain_switch_inverted       leg switch gates on GAIN_B, schematic       gain_ratio, 0.498 to 0.502
                           and layout script
bootstrap_plate_vss        the sampling switch's bootstrap capacitor   switch_on_resistance, 4583 to 8517 ohm
                           with its lower plate on VSS, schematic
                           and layout script
=========================  ==========================================  =================================================

Under miller_cap_small, the model bench at tt reads a GBW of 1438 MHz and a
loop crossover of 270 MHz, against 212 and 76.8 MHz without it, so the slip
moves the model's figures as well. The transistor step then rings past the
end of its track phase, so the model bench gives no settling figure
(``signoff sim`` on a patched copy, extracted core).

A first choice for the start-up fault, the start-up pull-up's gate on PD_B,
was not caught. That device (W = 0.5, L = 20) has a large gate, and its gate
rising as PD falls kicked START high, which restarted the core. The wake
took 139.5 ns at tt under it (``signoff sim`` on a patched copy). The
hold-down slip is the one kept.

15. Figures not met
===================

Two stretch figures are not met. They stand in signoff/pending with their
attempts. The model's settling against the transistors, out of reach with
the converter's former switch, is now met (section 10).

* Noise at 1 MHz, stretch row: 18.9 nV/rtHz against 8. The feedback
  resistors alone give 9.8 nV/rtHz at noise gain 3, and 8 nV/rtHz needs
  them near a third of their values with about three times the stage-2
  current, far more than the 8 mW row allows.
* Model SNDR, stretch row: 63.9 to 66.2 dB against 66 dB, met at ss_cold
  alone and set by the driver's sampled noise.
