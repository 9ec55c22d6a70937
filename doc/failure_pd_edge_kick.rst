==============================
Kicks of the power-down nodes
==============================

1. Failure
==========

A read of every device of the drawn bias, window comparator and clamp over
the ``wake``, ``powerup`` and ``selftest_wake`` benches (hand runs of the
CI run folders of commit c8f2c6d with every node saved, extracted blocks)
found these nodes past the rails at the PD edges:

=====================  ===========================  ==========  ==========
Node                   Edge                         ff_cold     ss_cold
=====================  ===========================  ==========  ==========
window_comp PD_B       PD rises, PD falls           +2.18 V,    +0.27 V
                                                    -0.21 V     below VSS
cgm_bias VBN           PD falls (wake)              -0.16 V     -0.19 V
=====================  ===========================  ==========  ==========

At ff_cold the gate of XMPDPB then saw 2.19 V and XMP1 2.14 V, against
VDD + 0.05 V (2.03 V). The junctions stayed within 0.3 V of forward bias.

2. Cause
========

The drawn wires coupled the nodes to their aggressors. In the window
comparator the PD and PD_B trunks ran side by side across the channel and
shared 24 fF of PD_B's 87 fF. In the bias the VBN trunk stood beside VBP,
with 17 fF between them, and VBP falls fast as the start-up pulls it down
at the wake.

3. Fix
======

PD and PD_B stand 1.5 um apart in the window comparator's channel (13 fF),
and VBN stands between the VSS and VDD trunks in the bias (6.8 fF to VBP).
The same reads on the new extraction (``wake`` at ff_cold and ss_cold,
``signoff sim`` on commit 11bb3be) give:

==========================================  ==========  ==========
Figure                                      ff_cold     ss_cold
==========================================  ==========  ==========
Largest device voltage, window_comp (V)     2.104       1.786
Largest device voltage, cgm_bias (V)        2.071       1.746
Largest forward bias, window_comp (V)       0.124       0.166
Largest forward bias, cgm_bias (V)          0.124       0.126
==========================================  ==========  ==========

4. Status
=========

At ff_cold the PD_B nodes of both blocks still kick about 0.1 V above VDD
as PD rises through its 1 kohm source, which puts 2.07 and 2.10 V across
the inverter's NMOS and the gates of the tail switches, against 2.03 V.
Four times wider PD inverters in both blocks, tried on the extracted
netlist, read 2.05 and 2.06 V, so the edge itself sets it. The case stands
in signoff/pending (pd_edge_device_range).
