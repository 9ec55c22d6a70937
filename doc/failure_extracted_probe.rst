======================================
Inner-net probe lost in the extraction
======================================

1. Failure
==========

The first ``signoff run signoff/baikal_drive.toml`` on the extracted core
(commit e1a46a1) ended in SIGNOFF FAIL. The ``op`` bench gave no value at
any corner, because ngspice could not find v(xdut.xcore.xota.tail), and the
row review_tail_headroom was not measured.

2. Cause
========

The extraction is one flat subcircuit, so the amplifier's tail net, which
the schematic names xota.tail inside driver_core, is named xota_tail there.

3. Fix
======

The ``op`` bench probes v(xdut.xcore.xota_tail), with a comment that gives
the reason. The next ``signoff sim signoff/baikal_drive.toml op`` read the
tail at 0.177 to 0.569 V over the four corners (commit 3cdfdd6, extracted
core). The other benches probe only nets at the driver_core ports or above,
apart from VCS in ``stab``, which is a net of driver_core itself and keeps its
name.
