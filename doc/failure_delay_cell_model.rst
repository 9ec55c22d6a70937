Delay cell without a model at the slow corner
=============================================

1. Failure
----------

The phase generator of the converter load was first timed with a chain of
``sky130_fd_sc_hd__dlygate4sd3_1`` cells. At tt and ff_cold the chain ran, but
at ss_hot and ss_cold every transient was aborted before its first step. The
log shows BSIM4 parameter checks on the cell's high-threshold PMOS
(``pfet_01v8_hvt``, W = 0.42 um, L = 0.5 um), which falls in a bin
(``phighvt_model.46``) whose slow-corner parameters are out of range:

.. code-block:: text

   Fatal: Dsub = -0.139631 is negative.
   Fatal: Pclm = -0.186547 is not positive.

2. Cause
--------

The fault is in the slow-corner model card of that bin, not in the circuit.
Every cell that places a ``pfet_01v8_hvt`` of that size fails the same way.
``dlygate4sd1_1``, ``dlygate4sd2_1``, the ``dlymetal6s`` cells and the
``clkdlybuf4s`` cells were each simulated alone at ss_hot, ss_cold and
ff_cold and ran at all three.

3. Fix
------

The delays are built from ``sky130_fd_sc_hd__clkdlybuf4s50_1``, whose rise and
fall delays are nearly equal. One cell, loaded by the next, delays a falling
edge by the amounts in the table below, from runs of the cells alone on
the kit's SPICE netlists that are not kept in the project.

========  ===============
Corner    Delay per cell
========  ===============
tt        0.31 ns
ss_hot    0.47 ns
ss_cold   0.50 ns
ff_cold   0.22 ns
========  ===============

The converter load now times its top-plate reset with one RC stage, and
only seven of these cells remain, in its short delays.

A deck that uses ``dlygate4sd3_1`` must be run at a slow corner before it is
trusted.
