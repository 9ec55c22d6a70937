* ---------------------------------------------------------------------------
* out_clamp.spice  --  test clamp of outputs and first stage
* ---------------------------------------------------------------------------

.subckt out_clamp VDD VSS OUTP OUTN A1P A1N CLAMP

* ---------------------------------------------------------------------------
* Clamp inverter
* ---------------------------------------------------------------------------

* drives the sixteen output-gate PMOS fingers, about 0.65 pF; drawn as
* 2 um fingers, half of each beside either output's gates
XMinv_p clamp_b CLAMP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=1.56 as=1.56 pd=9.56 ps=9.56
XMinv_n clamp_b CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=1.36 as=0.78 pd=9.36 ps=4.78

* ---------------------------------------------------------------------------
* Output gates to VDD
* ---------------------------------------------------------------------------

* Eight 20 um PMOS fingers hold each output within 40 mV of VDD at the
* feedback current (1.54 mA at ff_cold in the high range). Six fingers took
* 39.9 mV of it in the gates alone, which left nothing for the rails, vias
* and trunks that a capacitance-only extraction does not see. L is 0.18
* rather than 0.15 because that cuts the off leakage at 125 C by about 60
* times for 17% more resistance. The NMOS only helps the start of the rise
* from 0.9 V; its 2 um fingers share the row of the first-stage switches.
XMp_outp OUTP clamp_b VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=0.18 nf=8 ad=28.8 as=28.8 pd=162.88 ps=162.88
XMn_outp VDD  CLAMP   OUTP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.78 as=1.36 pd=4.78 ps=9.36

XMp_outn OUTN clamp_b VDD VDD sky130_fd_pr__pfet_01v8 W=160 L=0.18 nf=8 ad=28.8 as=28.8 pd=162.88 ps=162.88
XMn_outn VDD  CLAMP   OUTN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.78 as=1.36 pd=4.78 ps=9.36

* ---------------------------------------------------------------------------
* First-stage switches to VSS
* ---------------------------------------------------------------------------

* A1P and A1N are the Miller nodes, so each switch is the smallest that
* sinks 0.3 mA within 50 mV of VSS at ss_cold; drawn as three 2 um fingers
XMn_a1p A1P CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3 ad=1.46 as=1.46 pd=9.46 ps=9.46
XMn_a1n A1N CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3 ad=1.46 as=1.46 pd=9.46 ps=9.46

.ends out_clamp
