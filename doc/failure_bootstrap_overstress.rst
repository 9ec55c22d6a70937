Overstress in the bootstrapped sampling switch
==============================================

1. Failure
----------

The first bootstrap of the converter load took the lower plate of its
capacitor (CBN) from the driver output, as in the usual circuit. Its gate
node was lifted by a 6 um PMOS, and its gate was discharged through a 4 um
NMOS under a 4 um cascode. A scan of the largest voltage across each
bootstrap device at ff_cold (1.98 V) showed two transients well above the
supply.

=====================================  ==========  ===================
Device and terminals                   Peak        Event
=====================================  ==========  ===================
XMYP drain to source (VDD to Y)        2.37 V      track start
XMCHP gate to drain (G to CBP)         2.09 V      hold start
=====================================  ==========  ===================

2. Cause
--------

At track start CBN floats between the reset of the capacitor and the turn-on
of the device that joins it to the input. The capacitor charges the gate node
quickly, so CBN and the node Y, which follows it, were pulled to -0.33 V for
about 100 ps. At hold start the gate fell in 0.1 ns, faster than XMCHP could
pull CBP down to VDD.

A device that joins CBN to the input at track start removes the dip, but then
CBN reaches 1.15 V before the gate rises, and the PMOS between CBP and the
gate carried 2.47 V. A slower discharge through a 1.5 um NMOS under a 2 um
cascode removed the stress on XMCHP, but the weak cascode then let its source
fall to VSS while its drain was still high, and it carried 2.07 V at tt.

3. Fix
------

CBN is taken from the bottom plate, not the input, and an NMOS driven by T
(XMKS, 4 um) joins it to the bottom plate at track start. The bottom plate is
still near VSS there and is held by 2 pF, so CBN stays within 60 mV of VSS
while a smaller lifting PMOS (XMTP, 2 um) raises the gate. The gate is then
discharged through a 1 um NMOS under a 6 um cascode, and the recharge PMOS
(XMCHP) is 4 um. The switch testbench prints the largest voltage across any
bootstrap device of one side (v_stress_v). Its value from the ``switch``
bench (schematic) and the supply at each
corner are given below.

=========  ======  ==========
Corner     VDD     v_stress_v
=========  ======  ==========
tt         1.80 V  1.85 V
ss_hot     1.62 V  1.83 V
ss_cold    1.62 V  1.88 V
ff_cold    1.98 V  2.03 V
=========  ======  ==========

The largest value at ss_cold is still the cascode (XMPR) while the gate falls
at hold start. At ff_cold the largest values are overshoots of about 50 mV
beyond the supply on the gate node. Taking the bottom plate as the reference also means that the input
current passes the sampling switch alone, so the testbench measures its
on-resistance without the bootstrap current.
