===================================
Dummies kept by LVS
===================================

1. Failure
==========

After the gate fix, LVS of the drawn core (``signoff run
signoff/driver_core.toml --only lvs``) still counted 14 pfet_01v8 in the
layout against 10 in the schematic, and 15 res_high_po against 14. Four
pfet dummies had their source and drain on OUTP, OUTN, A1P or A1N and
their gate on VDD. The resistor dummies had every terminal on VSS.

2. Cause
========

LVS dropped the transistor dummies with all four terminals on one net and
kept the others. The odd finger of XM6P, XM6N, XM3P and XM3N ended its run
on a drain, and the dummy beside it took that drain's net. Resistor dummies
were kept even with every terminal on VSS.

3. Fix
======

A dummy now always takes the ring net (VDD, TAIL, ETAIL or VSS) on its
source, drain, gate and well. A finger list starts each diffusion segment
with a source, and a dummy that would follow a drain starts a segment of
its own. The odd finger of a device stands at the west end of its row
after a dummy of its own. The resistor dummies are listed in
cells/driver_core.spice with every terminal on VSS (XRDI*, XRDF*, XRDZ*,
XRDD* and XRDS*). They carry no current in simulation.
