Start-up pull-up model bin at ss, -40 C
=======================================

1. Failure
----------

The start-up pull-up of cgm_bias was first drawn as a pfet_01v8 of W=0.42 and
L=20. At ss and -40 C ngspice stopped during model parameter checking
("Fatal: Pclm = -0.00102272 is not positive") in the bin that this size
selects, so no bench ran at ss_cold.

2. Cause
--------

The kit's pfet_01v8 bin for W=0.42, L=20 has a temperature and corner
dependence of Pclm that turns negative at ss and -40 C.

3. Fix
------

The pull-up is now W=0.5, L=20, which falls in a bin that runs at every
corner. It draws 0.35 uA at ss_cold and 1.1 uA at ff_cold once the core runs (schematic, ``bias`` bench).
