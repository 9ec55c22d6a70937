=====================================
Edge kicks in the sampling switch
=====================================

1. Failure
==========

The first sample_switch held its devices within 1.95 V at tt and the slow
corners, but at ff_cold the ``switch_stress`` bench read 2.199 V against
VDD + 0.05 V (2.03 V). Each fix below uncovered the next node that an edge
kicked past a rail. The figures are the largest stress of the bench at
ff_cold on the schematic, from ``signoff sim`` on the working circuit
before commit b447fec.

=====================================  ==========  =============================
Worst device and pair                  Stress      Node kicked, and by what
=====================================  ==========  =============================
XMTBNH drain to source                 2.199 V     TBS, inside the gating NAND,
                                                   0.22 V below VSS by T while
                                                   HOLD was high
XMDV gate to drain                     2.092 V     G, 0.11 V below VSS by the
                                                   bottom-plate reset
XMTBNT gate to source                  2.053 V     T itself, the converter's
                                                   buffer overshooting VDD
XMYP drain to source                   2.068 V     Y, below VSS as the gate
                                                   fell in 0.1 ns
XMTOPP gate to drain                   2.041 V     the top plate, 61 mV above
                                                   VDD at track start
XMTDN drain to source                  2.030 V     TD and TI, past the rails on
                                                   the edges of TB
=====================================  ==========  =============================

2. Cause
========

At 1.98 V the rating leaves 50 mV above the rail, while a fast edge couples
through the overlap capacitance of a small gate into any node that is
lightly loaded or weakly held. The converter's phase buffers give edges of
about 50 ps, the bottom-plate reset pulls the plate from IN to VSS in
0.1 ns, and the gating nodes carry only a few femtofarads.

3. Fix
======

- A keeper on HOLD (XMTBK) holds TBS at VSS while HOLD is high.
- The discharge path is wider (XMDC 8 um, XMOFF 4 um), so the plate reset
  moves the gate by about 30 mV, and the lower plate recharges slowly
  (XMCHN 0.5 by 0.5 um), so XMCHP keeps CBP at VDD.
- T, RST and HOLD each pass a 10 kohm, 18 fF filter before any gate of the
  block.
- The discharge starts from TD, one inverter after TI, so Y is up before
  the gate falls, and the bootstrap capacitor is 0.67 pF.
- The gate rises at 0.2 to 0.6 V/ns through a weak lifting PMOS (XMTP,
  0.42 by 0.5 um), and the converter's top-plate switches are 120 um wide,
  so the top plate stays within 30 mV of VDD at track start.
- TI and TD carry 10 fF each. Weaker drivers on these nodes were tried
  first and read 2.035 V, because then the channel of XMKS coupled the
  rise of the bottom plate into TI.

With these the bench read 2.017 V at ff_cold, and at most 1.72 V at the
other corners, on the schematic. The extracted figures are in the
datasheet, section 13.

4. Reset timing
===============

The filter and the gating added about 0.3 ns between T and the gate, so
the converter's reset then rose only 55 ps after the gate passed VDD/2 at
tt (``switch`` bench). One delay cell was moved from the converter's track
path to its reset path, which keeps the reset's time after CLK falls and
puts 0.29 ns (ff_cold) to 0.74 ns (ss_cold) between the two edges.
