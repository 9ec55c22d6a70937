======================================
Self-test deck: comparisons in ngspice
======================================

1. Failure
==========

The first self-test deck stopped with "ambiguous output redirect" and printed no figure. After that was mended, the dead-clamp case failed to measure v(pass) and v(done) with "out of interval", although the passing case before it had measured them.

2. Cause
========

A ".control" line treats ">" as an output redirect, so a comparison such as ``let pass = level > half`` is not an expression there. The next fault was a name clash. ``let pass = ...`` creates a vector named pass that hides the node voltage v(pass) in the same plot, so every later measure on that node reads the one-point vector.

3. Fix
======

Comparisons in the control block use ``gt``, and the results are held in vectors with a ``_figure`` suffix. Those vectors are printed under the figure names (pass, count, done), so no vector ever shares a name with a node.
