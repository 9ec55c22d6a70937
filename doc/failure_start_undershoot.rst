=========================================
Start-up node below VSS after power-down
=========================================

1. Failure
==========

When PD fell at the end of the ``wake`` bench, the start-up node START of
cgm_bias fell to -0.71 V at tt and ss_cold and to -0.68 V at ff_cold. Every
NMOS drain on START was then forward-biased far past +0.3 V, the limit up to
which the kit's junction models hold. The wake rows were met all the same.

2. Cause
========

The start-up pull-up XMS1 (W = 0.5, L = 20) has its gate on PD, so that it
carries no current in power-down. Its gate holds about 85 fF. As PD falls,
the channel of XMS1 forms and draws part of its charge from the drain on
START. The only switch holding START, XMPDST, also had its gate on PD and
released START at the same instant. START has only a few femtofarads of its
own, so the charge drove it below VSS until the drain junctions clamped it.
The edge of PD at the block lasts about 0.3 ns in the bench.

3. Fix
======

A second switch, XMPDSTD (W = 2, L = 0.15), holds START until PD_DELAY
falls. PD_DELAY comes from an inverter on PD_B whose pull-down is weak and
loads a 35 fF gate capacitor. The first cut (W = 0.42, L = 8) fell 5.8 ns
(ff_cold) to 15.8 ns (ss_hot) after PD, and the built one (L = 3, section
5) about 3.6 ns after PD at ss_hot. The charge of XMS1 then flows
through the held switch while PD falls. XMPDST stays on PD, so START is
still held at once when PD rises. In power-down XMS1 is off, so neither
switch carries current, and the delay stage is static CMOS.

The wake bench now prints the lowest level of START from PD falling to the
end of its record (start_min_v), and the row wake_start_min holds it at
-0.3 V or above at every corner. The table below gives that level before the
fix (cgm_bias of commit d10e520 with the wake bench of commit 277e5e5) and
after the first cut of it (commit 277e5e5). Both come from ``signoff sim
signoff/baikal_drive.toml wake --corner CORNER`` on the extracted core, with
the other blocks on the schematic. The last line is the run at ff, 1.62 V,
125 C that the same command makes for the crossing row.

.. list-table::
   :header-rows: 1

   * - Corner
     - START before (V)
     - START after (V)
     - Wake recovery after (ns)
   * - tt
     - -0.707
     - -0.063
     - 179.5
   * - ss_hot
     - -0.633
     - -0.089
     - 219.5
   * - ss_cold
     - -0.707
     - -0.047
     - 219.5
   * - ff_cold
     - -0.678
     - -0.047
     - 139.5
   * - ff, 1.62 V, 125 C
     - -0.616
     - -0.073
     - 179.5

The wake recovery, the bias ratio and the power-down current read the same
before and after at all four corners. As PD rises, START now peaks at 1.77 V
at ff_cold, against 2.00 V before (hand re-runs of the wake deck with the
run's own start-up file).

4. Supply ramp
==============

The drain of XMPDSTD adds to the capacitance on START, which the 0.35 uA of
XMS1 charges during a supply ramp. At ss_cold START crosses 0.5 V about
14 ns later than before, and the ``powerup`` bench reads a recovery of
139.5 ns, against 99.5 ns before. The bias ratio after the ramp is 1.00002,
and the ``wake_ramp`` bench still reads 239.5 ns (both at ss_cold, commit
277e5e5).

The ramp kicks START in the same way, because the channel of XMS1 forms as
VDD rises past its threshold while no switch holds START. Hand re-runs of
the powerup deck with the run's own start-up file read a lowest level of -0.22 V at tt, -0.25 V at ff_cold
and -0.27 V at ss_cold (-0.29 V before the fix). No row holds START during
the ramp.

5. Delay of the hold
====================

In the CI run of commit a09412e, which also carried the stage-2 bias change,
the ``wake_ramp`` bench read 279.5 ns at ss_hot against 239.5 ns before the
fix, 20 ns inside its 300 ns row. The same bench on the first cut of the
fix alone read 279.5 ns as well, and on the circuit before it 239.5 ns
(``signoff sim`` at ss_hot, extracted core). The 15.8 ns hold at ss_hot
delays the start of the bias core, the output CM overshoots to 0.954 V
instead of 0.946 V, and its return crosses the 20 mV band edge one clock
later. The charge of XMS1 is gone within about 1 ns of PD, so the pull-down
of the delay stage was shortened to L = 3. The hold then lasts about 3.6 ns
at ss_hot (hand re-run of the wake deck with the run's own start-up file),
``wake_ramp`` reads 239.5 ns at ss_hot and ss_cold, and START's lowest
level stays at -0.089 V (ss_hot) and -0.047 V (ff_cold) (``signoff sim``,
extracted core). The figures at every corner are in the datasheet, from the
CI run that it names.

6. Kick on the delay node
=========================

A read of every node of the hold at each mode change, by hand re-runs of
the ``wake`` deck of the CI run of commit 80342db with the run's own
start-up file, found PD_DELAY itself at -0.28 V when PD rose and at
VDD + 0.06 V when PD fell, at ff_cold (-0.25 V and VDD + 0.06 V at tt). The
channel charge of the long pull-down (L = 3) and the overlap of the
inverter were dumped on a gate capacitor that is small below its
threshold, so the drain junction of the pull-down came within 20 mV of the
+0.3 V bound and the gate of XMPDSTD saw 2.04 V at a 1.98 V supply. The
delay node is now held by a 7 um by 7 um MIM capacitor (about 100 fF) with
a pull-down of L = 0.5, which keeps the delay (3.5 ns at ss_hot, 1.2 ns at
ff_cold, to 0.5 V). PD_DELAY then stays between -6 mV and VDD + 3 mV at
ff_cold and between -3 mV and VDD + 2 mV at ss_hot, and START's lowest
level is unchanged (-0.047 V at ff_cold, -0.089 V at ss_hot), in the same
hand re-runs with the cell changed.
