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
- The lower cascode of the discharge is 8 um wide, so the plate reset
  moves the gate by about 30 mV, and the lower plate recharges slowly
  (XMCHN 0.5 by 0.5 um), so XMCHP keeps CBP at VDD.
- T, RST and HOLD each pass a 10 kohm, 18 fF filter before any gate of the
  block.
- The discharge starts from TD, one inverter after TI, so Y is up before
  the gate falls, and the bootstrap capacitor is 0.67 pF.
- The gate rises through a weak lifting PMOS (XMTP, 0.42 um wide), so the
  bottom plate follows it at 0.3 (ss_cold) to 0.7 V/ns (ff_cold), and the
  converter's top-plate switches are 120 um wide, so the top plate stays
  within 35 mV of VDD at track start.
- TI, TD and HB carry 10 fF each. Weaker drivers on TI and TD were tried
  first and read 2.035 V, because then the channel of XMKS coupled the
  rise of the bottom plate into TI.

With these the schematic read 2.017 V at ff_cold and at most 1.72 V at the
other corners. The drawing then met its own coupling
(doc/failure_sample_switch_layout.rst).

4. Reset timing
===============

The filter and the gating put about 1 ns between T and the gate. On the
schematic the converter's reset then rose only 55 ps after the gate passed
VDD/2 at tt (``switch`` bench), and on the first extraction, whose gate net
carries 17 fF of wire, 0.58 ns before it, so the plate was reset while the
switch still conducted. The gating devices were widened (XMTBPT 1 um,
XMTIN two fingers), the lifting PMOS shortened to 0.3 um, and two delay
cells were moved from the converter's track path to its reset path, which
keeps the reset's time after CLK falls. A wider XMOFF (4 um) was tried and
read 2.146 V at ff_cold, because the gate then fell faster than CBP, so
XMOFF stays 2 um.

5. Status
=========

Met. The CI run of commit fc37a68 (extracted switch) reads a largest
stress of 2.024 V at ff_cold, between the gate and CBP as the gate falls
with IN at VDD, 1.838 V at tt and 1.741 V at ss_cold, and the reset
follows the gate by 0.09 ns (ff_cold) to 0.56 ns (ss_cold).
