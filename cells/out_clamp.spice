* ---------------------------------------------------------------------------
* out_clamp.spice  --  test clamp of outputs and first stage
* ---------------------------------------------------------------------------

.subckt out_clamp VDD VSS OUTP OUTN A1P A1N CLAMP

* ---------------------------------------------------------------------------
* Clamp inverter
* ---------------------------------------------------------------------------

* sized for the twelve output-gate PMOS fingers, about 0.5 pF
XMinv_p clamp_b CLAMP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMinv_n clamp_b CLAMP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4  ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Output gates to VDD
* ---------------------------------------------------------------------------

* Six 20 um PMOS fingers hold each output within 40 mV of VDD at the
* feedback current (1.5 mA at ff_cold). L is 0.18 rather than 0.15 because
* that cuts the off leakage at 125 C by about 60 times for 17% more
* resistance. The NMOS only helps the start of the rise from 0.9 V.
XMp_outp1 OUTP clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp_outp2 OUTP clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp_outp3 OUTP clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp_outp4 OUTP clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp_outp5 OUTP clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp_outp6 OUTP clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMn_outp  VDD  CLAMP   OUTP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4  ad=1.16 as=1.16 pd=8.58 ps=8.58

XMp_outn1 OUTN clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp_outn2 OUTN clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp_outn3 OUTN clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp_outn4 OUTN clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp_outn5 OUTN clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp_outn6 OUTN clamp_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMn_outn  VDD  CLAMP   OUTN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4  ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* First-stage switches to VSS
* ---------------------------------------------------------------------------

* A1P and A1N are the Miller nodes, so each switch is the smallest that
* sinks 0.3 mA within 50 mV of VSS at ss_cold
XMn_a1p A1P CLAMP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_a1n A1N CLAMP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

Cwire_clamp_b clamp_b VSS 5f

.ends out_clamp
