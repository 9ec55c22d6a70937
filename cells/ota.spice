* ---------------------------------------------------------------------------
* ota.spice  --  two-stage PMOS-input Miller amplifier
* ---------------------------------------------------------------------------

.subckt ota VDD VSS GP GN A1P A1N OUTP OUTN VBP VBP2 VCF VCS

* ---------------------------------------------------------------------------
* Stage 1
* ---------------------------------------------------------------------------

* tail, 60 units of VBP: 0.6 mA at tt, low Vdsat for 0.15 V headroom at
* ss_cold. Every VBP and VBP2 mirror uses 8 um fingers, as the reference.
XMT   TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=480 L=0.5 nf=60 ad=139 as=139 pd=34.8 ps=50.8
* input pair, L = 0.2: gm/gds near 30 where 0.15 gives 8. Weak inversion
* keeps |Vgs| near 1 V and the tail out of triode at ss_cold.
XM1   A1N  GP   TAIL TAIL sky130_fd_pr__pfet_01v8 W=240 L=0.2 nf=15 ad=69.6 as=69.6 pd=24.7 ps=24.7
XM2   A1P  GN   TAIL TAIL sky130_fd_pr__pfet_01v8 W=240 L=0.2 nf=15 ad=69.6 as=69.6 pd=24.7 ps=24.7
* I2 sources, 3 units: lift A1 when the pair is starved at the high rail
XM3P  A1P  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=9.74 ps=9.74
XM3N  A1N  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=9.74 ps=9.74
* split loads, half fast and half slow, none fixed. L = 1 for low flicker
* noise, 2 um fingers as the VCTL diode.
XMLFP A1P  VCF  VSS  VSS  sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=3.48 as=3.48 pd=3.48 ps=7.48
XMLSP A1P  VCS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=3.48 as=3.48 pd=3.48 ps=7.48
XMLFN A1N  VCF  VSS  VSS  sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=3.48 as=3.48 pd=3.48 ps=7.48
XMLSN A1N  VCS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=3.48 as=3.48 pd=3.48 ps=7.48

* ---------------------------------------------------------------------------
* Stage 2
* ---------------------------------------------------------------------------

* sources, 130 units of VBP2: 1.3 mA a side, tracks the feedback resistors
XM6P  OUTP VBP2 VDD  VDD  sky130_fd_pr__pfet_01v8 W=520 L=0.5 nf=65 ad=151 as=151 pd=45.7 ps=45.7
XM6N  OUTN VBP2 VDD  VDD  sky130_fd_pr__pfet_01v8 W=520 L=0.5 nf=65 ad=151 as=151 pd=45.7 ps=45.7
* common source, gm5 near 10 mS for a second pole near 380 MHz
XM5P  OUTP A1P  VSS  VSS  sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=4.64 ps=14.6
XM5N  OUTN A1N  VSS  VSS  sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=4.64 ps=14.6

* ---------------------------------------------------------------------------
* Compensation
* ---------------------------------------------------------------------------

* Rz above 1/gm5 at the crest
XRZP  A1P  CZP  VSS  sky130_fd_pr__res_high_po_1p41 l=0.5
XRZN  A1N  CZN  VSS  sky130_fd_pr__res_high_po_1p41 l=0.5
* Cc = 2.7 pF, bottom plate on the output
XCCP  CZP  OUTP sky130_fd_pr__cap_mim_m3_1 W=36.2 L=36.2
XCCN  CZN  OUTN sky130_fd_pr__cap_mim_m3_1 W=36.2 L=36.2

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

CWT   TAIL VSS 20f
CWA1P A1P  VSS 10f
CWA1N A1N  VSS 10f
CWOP  OUTP VSS 30f
CWON  OUTN VSS 30f
CWGP  GP   VSS 10f
CWGN  GN   VSS 10f

.ends ota
