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

Every figure below names its run and its source. "Extracted core" means that
driver_core is simulated from its layout extraction and the other blocks
(bias, window comparator, clamps, sampling network) from their schematics.
signoff labels such runs "on the schematic", because not every block is
drawn. The reference run is the CI run on a clean clone of commit b87ae4f
(``.ci/run`` with an empty HOME), which runs every configuration in
signoff/ at the four sign-off corners. It took 84.7 sampled CPU-minutes
and 14.8 minutes on 8 cores.

2. Block diagram
================

The signal path of one side is shown below. The other side is mirrored.

::

   INP --RIN--+-- GP --|> stage 1 --A1P--|> stage 2 --+-- OUTP --> switch, 2 pF
       |      |          PMOS pair       Cc + Rz      |
       RIN2--SW (GAIN)                                |
              |                                       |
             RSH                                      |
              +----------------RF---------------------+

   CM sense (OUTP, OUTN) and VCM --> error amplifier --> VCTL --> fast half of the loads
                                                        '--RC--> slow half of the loads
   window comparator (OUTP, OUTN, VCM) --> ABOVE, BELOW --> sequencer --> CLAMP --> clamps
   constant-gm bias --> stage 1, error amplifier, window; threshold-referenced branch --> stage 2

The blocks are listed in the following table, one SPICE subcircuit each.

===============  ==========================================================
Block            Contents
===============  ==========================================================
cgm_bias         constant-gm core with start-up, and the stage-2 branch
driver_core      amplifier, CMFB, feedback resistors and the high-range leg, drawn in Magic
window_comp      two comparators on divided levels of the CM and VCM
out_clamp        transmission gates to VDD and first-stage pull-downs
selftest         SystemVerilog sequencer with input synchronisers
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
TEST          input      a rising edge starts a self-test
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
from the reference run, on the extracted core, in the low range (GAIN
low). The margin is taken at the worst corner.

=======================================  ============  ========  ========  ========  ========  ==========
Row                                      Limit         tt        ss_hot    ss_cold   ff_cold   Margin
=======================================  ============  ========  ========  ========  ========  ==========
Settling of a 1 V step to 0.1 % (ns)     at most 40    19.7      30.3      25.6      7.8       9.7 ns
Sampled error after the step (%)         at most 0.1   0.0034    0.0075    0.0030    0.0001    13 x
DM loop phase margin (deg)               at least 55   86.0      83.9      91.0      87.7      28.9 deg
CM loop phase margin (deg)               at least 50   68.6      68.7      69.9      68.2      18.2 deg
Output CM error (mV)                     at most 20    1.95      1.03      0.63      2.75      17.3 mV
CM recovery after the clamp (ns)         at most 300   118.9     118.8     158.8     78.9      141 ns
CM recovery after a 1 us ramp (ns)       at most 300   19.5      19.5      99.5      19.5      200 ns
THD, 1 Vpp at 0.977 MHz (dBc)            at most -60   -73.5     -65.9     -78.0     -75.7     5.9 dB
Bias 300 ns after the ramp (ratio)       0.95 to 1.05  1.00      1.00      1.00      1.00      0.05
Self-test PASS                           1             1         1         1         1         met
Power at 1.8 V, 27 C (mW)                at most 8     6.60                                    1.40 mW
Noise at 1 MHz, stretch (nV/rtHz)        at most 8     18.9                                    missed
=======================================  ============  ========  ========  ========  ========  ==========

Recovery times are read at the clock edges, so they carry a 40 ns grid.
The settled output step is 1.003 to 1.020 V. The
noise is an estimate from ``.noise`` with the sampling network in track,
because ngspice has no periodic noise analysis. The self-test counted 5
clocks at every corner.

The step response at tt and ss_cold, with the model's step beside it, is
shown below.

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
clear is released on the second rising CLK edge after PD falls, and a test
then starts from idle on the next rising TEST.

The wake starts from the same pull-up as a supply ramp. The output CM comes
within 20 mV of VCM once the stage-2 bias is up and the reference tap of
the CMFB has recovered from the kick that it takes as the error amplifier's
tail starts (doc/failure_wake_overshoot.rst).

The power-down figures of the CI run are given in the following table.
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
     - 0.033
     - 0.079
     - 0.030
     - 0.038
   * - Wake recovery, CM within 20 mV (ns)
     - at most 300
     - 179.5
     - 219.5
     - 219.5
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
     - 239.5
     - 239.5
     - 159.5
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

At ff, 1.62 V, 125 C the wake recovery is 179.5 ns (row crossing_wake)
and the power-down current 0.62 uA, which is leakage. In the self-test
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
     - 7.3
     - 14.7
     - 6.5
     - 7.9
   * - driver_core (nA)
     - 9.8
     - 14.7
     - 10.1
     - 16.6
   * - window_comp (nA)
     - 16.0
     - 42.4
     - 13.1
     - 11.3
   * - out_clamp (nA)
     - 0.04
     - 6.9
     - 0.001
     - 1.9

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

The high-range figures of the reference run are given in the following
table. The settle, stab, cm and thd benches run both ranges in one ngspice
session, and each high-range input is set for a 1 V output step or a
1 Vpp output tone at a gain of 2 (0.515 V and 0.515 Vpp differential).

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
     - 1.9977
     - 1.9945
     - 2.0063
     - 1.9923
   * - Settling of a 1 V output step to 0.1 % (ns)
     - at most 40
     - 15.8
     - 31.5
     - 33.4
     - 15.6
   * - DM loop phase margin (deg)
     - at least 55
     - 88.7
     - 87.0
     - 92.1
     - 90.5
   * - CM loop phase margin (deg)
     - at least 50
     - 69.8
     - 70.0
     - 72.0
     - 69.3
   * - Output CM error (mV)
     - at most 20
     - 2.83
     - 2.07
     - 2.07
     - 3.49
   * - THD, 1 Vpp output at 0.977 MHz (dBc)
     - at most -60
     - -70.0
     - -62.4
     - -74.1
     - -72.5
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
     - 6.60
     -
     -
     -
   * - DM loop crossover, lowest case (MHz)
     - 
     - 51.1
     - 35.3
     - 38.1
     - 76.8

The settled output step reached 0.999 to 1.023 V in the high range and the tone
0.990 to 1.015 Vpp. The range-change rows are read at the clock edges during the tone,
and the CM never left its 20 mV band at the first edge after either
change. With the clock stopped (``gain`` bench), the CM moved by at most
15.3 mV after a change, so it never left the band. The model's settling of the high range, with the loop fitted to
the high range's own Tian probe, is given beside the transistors' in
section 9.

The input resistance a side (differential drive, ``gain`` bench) and the
input-referred noise (``.noise``, an estimate, because ngspice has no
periodic noise analysis) are given in the following table. The source sees
half the input resistance in the high range.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, low range
     - 0.982
     - 0.984
     - 0.991
     - 0.975
   * - Gain, high range
     - 1.961
     - 1.962
     - 1.988
     - 1.942
   * - Input resistance a side, low range (ohm)
     - 957
     - 1131
     - 1052
     - 808
   * - Input resistance a side, high range (ohm)
     - 454
     - 542
     - 499
     - 381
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

The range change at tt is shown below. The dips every 80 ns are the
sampling capacitors meeting the outputs at each track start.

.. image:: range_change.png

8. Mismatch and crossings
=========================

Mismatch runs use 30 fixed-seed samples at tt (reference run). Their worst
figures are given in the following table.

=================================================  ============  ========
Row                                                Limit         Worst
=================================================  ============  ========
Output CM error (mV)                               at most 20    8.57
Window threshold error (mV)                        at most 5     3.68
Upper window threshold (mV)                        at most 920   916.8
Lower window threshold (mV)                        at least 880  882.0
=================================================  ============  ========

The devices added for the power-down mode and the high range change the
order of the mismatch draws, so these samples differ from those of earlier
runs, whose worst CM error was 11.9 mV.

Five crossings inside the specification's ranges (ff at 1.62 V and 125 C, sf
and fs at 1.62 V and -40 C, ss with low passives at -40 C, ff with high
passives at 1.98 V and -40 C) are run by ``make crossings``, outside CI.
Their last run (commit 731fe03, extracted core) met every row at every
crossing, with the worst settling at 23.7 ns, the lowest DM phase margin at
79.6 degrees, the lowest CM phase margin at 60.6 degrees and the lowest tail
Vsd at 0.171 V (doc/crossings.rst). CI holds the crossing at ff, 1.62 V and
125 C at every landing: CM error 5.14 mV, ramp recovery 19.5 ns, wake
recovery 179.5 ns and self-test PASS (reference run). The gain and settle
benches ran at three crossings in both ranges, where the gain ratio read
1.958 to 2.027 (doc/crossings.rst).

9. Model
========

The Python model (model/, numpy and scipy) takes its parameters from block
simulations of the extracted core at the same corner in the same run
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
of the settle bench, simulated again by the model bench.

=======================================  ========  ========  ========  ========
Figure                                   tt        ss_hot    ss_cold   ff_cold
=======================================  ========  ========  ========  ========
Transistor settling (ns)                 19.71     30.27     25.60     7.77
Model settling (ns)                      20.70     33.92     27.96     10.89
Difference, limit 15 % (%)               5.0       12.0      9.2       40.1
GBW (MHz)                                211       154       154       307
Loop crossover (MHz)                     76.8      55.1      56.6      113.7
Stage-1 slew, differential (V/ns)        0.174     0.155     0.102     0.202
Stage-2 slew, differential (V/ns)        0.161     0.109     0.151     0.227
Static gain error (%)                    1.49      1.91      1.12      1.34
White noise, input (nV/rtHz)             16.9      21.4      16.7      13.4
Flicker corner (kHz)                     208       140       230       275
Slowest CM closed-loop pole (MHz)        18.5      13.8      1.9       24.9
Share of a CM step in that pole          0.57      0.56      0.01      0.58
SNDR, stretch 66 dB (dB)                 64.8      63.3      66.1      65.2
SNR (dB)                                 65.2      64.5      66.4      65.6
THD (dB)                                 -75.5     -69.4     -78.5     -75.6
Driver noise, sampled (uV rms)           189       202       165       180
kT/C noise, differential (uV rms)        64.6      70.1      53.6      60.7
High range: transistor settling (ns)     15.76     31.52     33.38     15.60
High range: model settling (ns)          17.36     35.25     34.46     16.27
High range: difference (%)               10.1      11.8      3.3       4.3
High range: feedback factor              0.249     0.248     0.249     0.251
High range: loop crossover (MHz)         54.9      39.2      40.3      81.6
=======================================  ========  ========  ========  ========

SNDR comes from a 4096-sample coherent record at 12.5 MS/s (331 cycles,
1.01 MHz, 1 Vpp differential at the output) through the static transfer,
with Gaussian noise of the driver's sampled noise and kT/C added. The
driver's noise is an estimate from ``.noise`` integrated through the model's
closed loop, because ngspice has no periodic noise analysis, so the sampled
noise of the clocked circuit is not simulated. The spectrum at tt is shown
below.

.. image:: model_spectrum.png

The parameter files in model/corners come from the model bench at the four
corners (``signoff sim``, extracted core) on the sources of the final CI
run, and ``python3 -m model --corner tt`` prints the model's figures from
them alone. The stage-1 tail current at ss_cold reads 0.37 mA, because the
sweep holds the first-stage outputs at their rest voltage, where the pair
nears triode at full steering.

10. Self-test
=============

A rising TEST starts a test. CLAMP is asserted for four clocks, then
released, and the clocks are counted until ABOVE and BELOW, each through a
two-flop synchroniser, show the CM inside the window for two clocks in a
row. PASS is set only if ABOVE was seen in the third or fourth clamp clock
and the count is at most 7, which is 300 ns from the release plus the
synchroniser and the confirmation. A part that never recovers ends at
COUNT 63 with PASS low. The timing is given in the following table.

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

11. Layout
==========

The core is drawn by layout/driver_core.tcl in Magic from the kit's
device generators. It is 251 um by 244 um (61,185 um2), with the input and
error pairs as common-centroid arrays, interdigitated mirrors and loads,
dummies at every row end and guard rings around every row. The KLayout and
Magic DRC are clean and LVS matches (``signoff run
signoff/driver_core.toml``, SIGNOFF PASS in the reference run).

.. image:: driver_core_layout.png

12. Planted faults
==================

Each fault is a patch that signoff applies to a copy of the project. The
following table gives what caught each one in the reference run.

=========================  ==========================================  =================================================
Fault                      Slip                                        Caught by
=========================  ==========================================  =================================================
slow_path_off              slow halves of the loads on VSS,            recover_clamp, 998.9 ns at tt
                           schematic and layout script
miller_cap_small           Cc drawn 11.5 um a side instead of 36.2,    pm_dm, 7.9 to 15.8 deg, worst at ff_cold
                           schematic and layout script
input_pair_swap            gate of one input pair unit swapped in      LVS of the core
                           the layout script
pass_ignores_clamp         PASS ignores the clamp check                logic bench, 4 failing cases
startup_off_after_pd       hold-down of the bias start-up node on      wake_recovery, 659.5 ns (the whole record)
                           PD_B, so it holds START low in operation    at every corner
gain_switch_inverted       leg switch gates on GAIN_B, schematic       gain_ratio, 0.498 to 0.502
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

13. Figures not met
===================

Three figures are not met. They stand in signoff/pending with their
attempts.

* Model settling against transistors at ff_cold: 40.15 % against 15 %
  (35.1 % before the leg switches added their capacitance at the summing
  nodes). The model agrees within 12 % at the other corners. At ff_cold the transistor
  step lands faster than the small-signal loop allows, because the
  sampling capacitors meet the outputs 1.5 ns after the step. The same step
  taken 10 ns into track agrees within 8 %. Five model structures were
  tried (doc/failure_model_ff_cold.rst). The locked limits mark the row
  out of reach with those five attempts, but signoff reads each entry of
  that list as the name of a file and reports that there is no such file,
  so the row stays open through signoff/pending alone.
* Noise at 1 MHz, stretch row: 18.9 nV/rtHz against 8. The feedback
  resistors alone give 9.8 nV/rtHz at noise gain 3, and 8 nV/rtHz needs
  them near a third of their values with about three times the stage-2
  current, far more than the 8 mW row allows.
* Model SNDR, stretch row: 63.3 to 66.1 dB against 66 dB, met at ss_cold
  alone and set by the driver's sampled noise.
