=========================================
Model decks on the converter load's old pins
=========================================

1. Failure
==========

The first CI run with the sampling switch (commit fb99b58) was green, but
the model bench gave no value at any corner: ngspice stopped on
benches/model/amplifier.sp with "Cannot read environmental variable ROOT".
model_agree stood in signoff/pending, so the verdict was OPEN and hid it.

2. Cause
========

The converter load gained a HOLD pin, and every bench in benches/ was
moved to it, but the model's two decks in benches/model/ still placed it
with the old pins. adc_load.inc also included the switch's schematic
through $ROOT, which the model bench's command fills in its own decks only,
not in the files they include.

3. Fix
======

The model decks place the load with CLAMP on HOLD, adc_load.inc includes
no cell, because the run's netlist supplies sample_switch as it does the
other leaves, and the model bench lists sample_switch among its cells
(commit 161236e). The next run met model_agree at every corner, and its
pending row was removed (commit fc37a68).
