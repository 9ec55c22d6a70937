=====================================
Wire coupling in the drawn switch
=====================================

1. Failure
==========

The first drawing of sample_switch put the m3 trunks of each column 0.5 um
apart in the order of first use and took each m4 join between columns on
the first free track from the north. On its extraction the
``switch_stress`` bench at ff_cold (``signoff sim
signoff/baikal_drive.toml switch_stress --corner ff_cold``, hand runs on
that drawing) read 2.095 V of device stress against VDD + 0.05 V
(2.03 V), where the schematic reads 2.025 V. Four gates of the track logic
went past the limit:

=========  ==========  =========  ==========================================
Device     Pair        Stress     Node past its rail
=========  ==========  =========  ==========================================
XMTBPT     gs          2.095 V    TF at -0.115 V as HOLD rises
XMTIP      gd          2.079 V    TB at +2.062 V at the start of hold
XMTIN      gd          2.079 V    the same
XMHBP      gs          2.046 V    HF at -0.066 V as RST falls
=========  ==========  =========  ==========================================

2. Cause
========

The filter outputs TF, RF and HF hang on 10 kohm, and TB is pulled up by a
single 0.42 um device, so a few fF from a fast edge takes them past the
rails. The wires coupled each of them to an aggressor that moves while it
stands still: TF shared 3.9 fF with HB, TB 3.8 fF with TD, HF 3.0 fF with
RF, and TD 5.4 fF with TI, whose edge it follows. Most of it came from
neighbouring trunks in two columns, from m4 joins side by side over 10 to
20 um, and from the filter resistors standing next to each other.

3. Fix
======

Each column has its own trunk order. The filter outputs stand beside
their resistors, an inverter's input and output are never neighbours, and
TB and TI stand between the supplies. The trunks of TF, RF, HF and TB keep
1.5 um from any other signal, m4 joins keep 1.5 um from each other, and a
join takes the track that lengthens its trunks least. The filter resistors
have a VSS dummy between them, and in the row of XMKS the TI gate rail no
longer runs beside the G rail. The couplings fell to 0.23 fF (TF and
HB), 0.87 fF (TB and TD), 0.58 fF (HF and RF) and 1.37 fF (TD and TI).

The same bench on the new drawing, and on the schematic with
``--schematic``, reads:

====================================  ==========  ==========  ==========
Figure                                tt          ss_hot      ff_cold
====================================  ==========  ==========  ==========
Largest device stress, extracted      1.836 V     1.654 V     2.019 V
Largest device stress, schematic      1.845 V     1.658 V     2.025 V
Largest forward bias, extracted       0.149 V     0.113 V     0.174 V
====================================  ==========  ==========  ==========

4. Status
=========

Met. The worst device at ff_cold is XMTIP, with TI 39 mV below VSS at the
start of hold with IN at VDD, which the schematic shows too (37 mV). The
cell grew from 53 to 58 um in width and stays within 60 x 60 um.
