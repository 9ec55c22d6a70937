* ---------------------------------------------------------------------------
* driver_core.spice  --  amplifier, CMFB and feedback network
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------

.subckt ota VDD VSS GP GN A1P A1N OUTP OUTN VBP VBP2 VCF VCS

* ---------------------------------------------------------------------------
* Stage 1
* ---------------------------------------------------------------------------

* tail, 60 units of VBP: 0.6 mA at tt, low Vdsat for 0.15 V headroom at
* ss_cold. Every VBP and VBP2 mirror uses 8 um fingers, as the reference.
XMT   TAIL VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=480 L=0.5 nf=60 ad=139 as=139 pd=34.8 ps=50.8
* input pair, L = 0.22: its gds sets most of the first-stage output
* conductance. Longer pairs raise |Vgs| past the tail headroom (L = 0.25
* leaves 0.145 V at ss_cold). W = 720 in weak inversion holds the tail at
* 0.17 V at sf, 1.62 V, -40 C, where W = 360 left 0.136 V. 32 fingers of
* 22.5 um, a multiple of four for the common-centroid array.
XM1   A1N  GP   TAIL TAIL sky130_fd_pr__pfet_01v8 W=720 L=0.22 nf=32 ad=209 as=209 pd=74.2 ps=74.2
XM2   A1P  GN   TAIL TAIL sky130_fd_pr__pfet_01v8 W=720 L=0.22 nf=32 ad=209 as=209 pd=74.2 ps=74.2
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

* Rz above 1/gm5 at the crest. l = 0.51: the generator draws the body 0.16
* short of l, and 0.35 is the shortest body that DRC allows.
XRZP  A1P  CZP  VSS  sky130_fd_pr__res_high_po_1p41 l=0.51
XRZN  A1N  CZN  VSS  sky130_fd_pr__res_high_po_1p41 l=0.51
* dummies beside them, every terminal on VSS
XRDZ1 VSS  VSS  VSS  sky130_fd_pr__res_high_po_1p41 l=0.51
XRDZ2 VSS  VSS  VSS  sky130_fd_pr__res_high_po_1p41 l=0.51
* Cc = 2.7 pF, bottom plate on the output
XCCP  CZP  OUTP sky130_fd_pr__cap_mim_m3_1 W=36.2 L=36.2
XCCN  CZN  OUTN sky130_fd_pr__cap_mim_m3_1 W=36.2 L=36.2

.ends ota

* ---------------------------------------------------------------------------
* Common-mode feedback
* ---------------------------------------------------------------------------

.subckt cmfb VDD VSS OUTP OUTN VCM VBP VCTL_OUT VCTL_IN VCS

* ---------------------------------------------------------------------------
* Sense and reference dividers
* ---------------------------------------------------------------------------

* Both dividers take 4/9 of their input, so SENSE and REF sit near 0.4 V as
* the summing nodes do, where a PMOS pair keeps its tail in saturation at
* ss_cold. A PMOS pair at 0.9 V would have no headroom there. The units are
* 1.41 um wide, because the divider ratio sets the output common mode.
XRSP1 OUTP  SP1   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRSP2 SP1   SP2   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRSP3 SP2   SP3   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRSP4 SP3   SP4   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRSP5 SP4   SENSE VSS sky130_fd_pr__res_high_po_1p41 l=50
XRSN1 OUTN  SN1   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRSN2 SN1   SN2   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRSN3 SN2   SN3   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRSN4 SN3   SN4   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRSN5 SN4   SENSE VSS sky130_fd_pr__res_high_po_1p41 l=50
XRSB1 SENSE SB1   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRSB2 SB1   VSS   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR1  VCM   R1    VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR2  R1    R2    VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR3  R2    R3    VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR4  R3    R4    VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR5  R4    R5    VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR6  R5    R6    VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR7  R6    R7    VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR8  R7    R8    VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR9  R8    R9    VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR10 R9    REF   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR11 REF   R11   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR12 R11   R12   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR13 R12   R13   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR14 R13   R14   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR15 R14   R15   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR16 R15   R16   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR17 R16   R17   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRR18 R17   VSS   VSS sky130_fd_pr__res_high_po_1p41 l=50
* dummies at both ends of the divider array
XRDD1 VSS   VSS   VSS sky130_fd_pr__res_high_po_1p41 l=50
XRDD2 VSS   VSS   VSS sky130_fd_pr__res_high_po_1p41 l=50

* feed-forward caps match the pair's gate on SENSE, reference filter
XCSP  OUTP  SENSE sky130_fd_pr__cap_mim_m3_1 W=8.2 L=8.2
XCSN  OUTN  SENSE sky130_fd_pr__cap_mim_m3_1 W=8.2 L=8.2
XCR   REF   VSS   sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* ---------------------------------------------------------------------------
* Error amplifier
* ---------------------------------------------------------------------------

* Tail from VBP, as the stage-1 tail and I2, so the balance point is a PMOS
* ratio: 22 units = 2 x (16.5 load units / 1.5).
XMET  ETAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=176 L=0.5 nf=22 ad=51 as=51 pd=12.8 ps=28.8
* pair in weak inversion, L = 0.2 as the input pair, area for offset
XME1  VCTL_OUT SENSE ETAIL ETAIL sky130_fd_pr__pfet_01v8 W=160 L=0.2 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.3
XME2  ED2 REF ETAIL ETAIL sky130_fd_pr__pfet_01v8 W=160 L=0.2 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.3

* ---------------------------------------------------------------------------
* VCTL diode and slow path
* ---------------------------------------------------------------------------

* eight fingers of a load device, 1:1.5 against it
XMD   VCTL_OUT VCTL_OUT VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=9.28 as=9.28 pd=4.64 ps=12.6
* matching diode on the other side of the pair
XMD2  ED2 ED2 VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=9.28 as=9.28 pd=4.64 ps=12.6
* RC near a tenth of the CM loop bandwidth. The slow-half gates (about
* 1.1 pF) now outweigh CS, so R is cut to a quarter (25 kohm) for a 3 MHz pole.
XRS1  VCTL_IN S1   VSS sky130_fd_pr__res_high_po_0p35 l=6
XRS2  S1    S2     VSS sky130_fd_pr__res_high_po_0p35 l=6
XRS3  S2    S3     VSS sky130_fd_pr__res_high_po_0p35 l=6
XRS4  S3    VCS    VSS sky130_fd_pr__res_high_po_0p35 l=6
XRDS1 VSS   VSS    VSS sky130_fd_pr__res_high_po_0p35 l=6
XRDS2 VSS   VSS    VSS sky130_fd_pr__res_high_po_0p35 l=6
XCS   VCS   VSS    sky130_fd_pr__cap_mim_m3_1 W=15 L=15

.ends cmfb

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------

.subckt driver_core VDD VSS INP INN OUTP OUTN VCM VBP VBP2 FBP FBN GP GN
+ VCTL_OUT VCTL_IN A1P A1N GAIN

XOTA  VDD VSS GP GN A1P A1N OUTP OUTN VBP VBP2 VCTL_IN VCS ota
XCMFB VDD VSS OUTP OUTN VCM VBP VCTL_OUT VCTL_IN VCS cmfb

* ---------------------------------------------------------------------------
* Feedback network
* ---------------------------------------------------------------------------

* RIN + 50 ohm source = RF, gain -1
XRINP INP  FBP  VSS sky130_fd_pr__res_high_po_1p41 l=2.92
XRINN INN  FBN  VSS sky130_fd_pr__res_high_po_1p41 l=2.92
XRFP  OUTP FBP  VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRFN  OUTN FBN  VSS sky130_fd_pr__res_high_po_1p41 l=3.14
* RSH = RF sets the summing nodes at 0.4 V for PMOS headroom at ss_cold
XRSHP FBP  VSS  VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRSHN FBN  VSS  VSS sky130_fd_pr__res_high_po_1p41 l=3.14
* dummies at both ends of the RIN and RF-RSH groups, every terminal on VSS
XRDI1 VSS  VSS  VSS sky130_fd_pr__res_high_po_1p41 l=2.92
XRDI2 VSS  VSS  VSS sky130_fd_pr__res_high_po_1p41 l=2.92
XRDF1 VSS  VSS  VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRDF2 VSS  VSS  VSS sky130_fd_pr__res_high_po_1p41 l=3.14

* ---------------------------------------------------------------------------
* High range
* ---------------------------------------------------------------------------

* RIN2 in parallel with RIN halves the input leg with the 50 ohm source,
* (RIN || (RIN2 + Ron)) + 50 = RF / 2, so the gain is -2. The leg is a
* little short of that, which makes up the lower loop gain at noise gain 4.
XRIN2P INP  LEG2P VSS sky130_fd_pr__res_high_po_1p41 l=2.35
XRIN2N INN  LEG2N VSS sky130_fd_pr__res_high_po_1p41 l=2.35
XRDJ1  VSS  VSS   VSS sky130_fd_pr__res_high_po_1p41 l=2.35
XRDJ2  VSS  VSS   VSS sky130_fd_pr__res_high_po_1p41 l=2.35

* Leg switches at the summing nodes, where the source sits near 0.38 V, so
* Ron barely moves with the signal. W = 40 keeps Ron near 20 ohm at ss_cold,
* 2 % of the leg, and L = 0.15 keeps the gate and junction load on the
* summing node to about 60 fF, with the summing node on the two inner
* stripes. The leg's end of an open switch follows the input through RIN2,
* so nothing floats in the low range.
XMSWP FBP GAIN_ON LEG2P VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=11.16 ps=17.74
XMSWN FBN GAIN_ON LEG2N VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=11.16 ps=17.74

* GAIN buffer, two inverters, so the pin sees one small gate and the switch
* gates get a sharp edge at every corner. L = 0.5 because at L = 0.15 the
* off devices leaked 0.40 uA at ff, 1.62 V, 125 C, which power-down left as
* the largest current of the macro.
XMGBP GAIN_B  GAIN   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGBN GAIN_B  GAIN   VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGOP GAIN_ON GAIN_B VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=4 ad=0.58 as=0.87 pd=2.58 ps=4.45   $ drives 120 fF of switch gates
XMGON GAIN_ON GAIN_B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=4 ad=0.29 as=0.435 pd=2.58 ps=4.45

.ends driver_core
