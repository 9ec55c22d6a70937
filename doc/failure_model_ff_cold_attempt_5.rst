=============================================================
Model settling at ff_cold, attempt 5: two-node macromodel
=============================================================

1. Model
========

The fifth attempt is a macromodel with two nodes a side: the first-stage
node with its own capacitance and conductance, Rz and Cc, gm5 with its
cut-off and the stage-2 source current against the output voltage, the
sampling switch closing 1.2 to 2.5 ns after CLK through 190 to 360 ohm, and
the CM current into both first-stage nodes. It took five more block
figures: gm5, the first-stage node admittance, the output node in hold, and
the sampling switch's closing time and peak current.

2. Result
=========

The model was run offline on the block results of one model bench run
(reference run of doc/datasheet.rst, after the direct track load) and
scored with the settle bench's own measure. The following table gives each
variant.

=====================================  ======  ======  =======  =======
Variant                                tt      ss_hot  ss_cold  ff_cold
=====================================  ======  ======  =======  =======
block figures as measured              26 %    1 %     36 %     123 %
CMFB current against CM, measured      16 %    -8 %    28 %     106 %
output conductance
Rz swept from 1/gm5 to the fitted      \-      \-      \-       46 to
zero                                                            123 %
=====================================  ======  ======  =======  =======

The sweep of Rz was scored at ff_cold alone.

3. Why it misses
================

The falling output settled on the CM loop, which the macromodel held only
as a transconductance at the CM crossover. As the first-stage current falls
near the end of the step, the voltage across Rz falls with it and pulls the
output back, so the macromodel's landing stays slower than the
transistors'.
