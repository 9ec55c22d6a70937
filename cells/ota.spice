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
* input pair, L = 0.22 and W = 360: its gds sets most of the first-stage
* output conductance. Longer pairs raise |Vgs| past the ss_cold tail
* headroom (L = 0.25 leaves 0.145 V), and the extra width keeps |Vgs| as at
* L = 0.2.
XM1   A1N  GP   TAIL TAIL sky130_fd_pr__pfet_01v8 W=360 L=0.22 nf=15 ad=104 as=104 pd=37.1 ps=37.1
XM2   A1P  GN   TAIL TAIL sky130_fd_pr__pfet_01v8 W=360 L=0.22 nf=15 ad=104 as=104 pd=37.1 ps=37.1
* I2 sources, 3 units: lift A1 when the pair is starved at the high rail
XM3P  A1P  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=9.74 ps=9.74
XM3N  A1N  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=3 ad=6.96 as=6.96 pd=9.74 ps=9.74
* split loads, half fast and half slow, none fixed. L = 2 cuts their
* flicker noise power by four against L = 1. W/L = 24 keeps VCTL near 0.81 V
* at ff 1.62 V 125 C, so the error pair stays in saturation under ETAIL.
* 4 um fingers as the VCTL diode.
XMLFP A1P  VCF  VSS  VSS  sky130_fd_pr__nfet_01v8 W=48 L=2 nf=12 ad=13.9 as=13.9 pd=6.96 ps=15
XMLSP A1P  VCS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=48 L=2 nf=12 ad=13.9 as=13.9 pd=6.96 ps=15
XMLFN A1N  VCF  VSS  VSS  sky130_fd_pr__nfet_01v8 W=48 L=2 nf=12 ad=13.9 as=13.9 pd=6.96 ps=15
XMLSN A1N  VCS  VSS  VSS  sky130_fd_pr__nfet_01v8 W=48 L=2 nf=12 ad=13.9 as=13.9 pd=6.96 ps=15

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
