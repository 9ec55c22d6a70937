* ---------------------------------------------------------------------------
* cmfb.spice  --  multi-path common-mode feedback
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
XCS   VCS   VSS    sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

CWS   SENSE    VSS 5f
CWD   VCTL_OUT VSS 10f
CWE   ETAIL    VSS 5f

.ends cmfb
