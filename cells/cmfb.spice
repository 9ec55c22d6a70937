* ---------------------------------------------------------------------------
* cmfb.spice  --  multi-path common-mode feedback
* ---------------------------------------------------------------------------

.subckt cmfb VDD VSS OUTP OUTN VCM VBP VCTL_OUT VCTL_IN VCS

* ---------------------------------------------------------------------------
* Sense and reference dividers
* ---------------------------------------------------------------------------

* Both dividers take 4/9 of their input with 25 kohm units, so SENSE and REF
* sit near 0.4 V as the summing nodes, where a PMOS pair keeps its tail in
* saturation at ss_cold. A PMOS pair at 0.9 V would have no headroom there.
XRSP1 OUTP  SP1   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRSP2 SP1   SP2   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRSP3 SP2   SP3   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRSP4 SP3   SP4   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRSP5 SP4   SENSE VSS sky130_fd_pr__res_high_po_0p35 l=24
XRSN1 OUTN  SN1   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRSN2 SN1   SN2   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRSN3 SN2   SN3   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRSN4 SN3   SN4   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRSN5 SN4   SENSE VSS sky130_fd_pr__res_high_po_0p35 l=24
XRSB1 SENSE SB1   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRSB2 SB1   VSS   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRR1  VCM   R1    VSS sky130_fd_pr__res_high_po_0p35 l=24
XRR2  R1    R2    VSS sky130_fd_pr__res_high_po_0p35 l=24
XRR3  R2    R3    VSS sky130_fd_pr__res_high_po_0p35 l=24
XRR4  R3    R4    VSS sky130_fd_pr__res_high_po_0p35 l=24
XRR5  R4    REF   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRR6  REF   R6    VSS sky130_fd_pr__res_high_po_0p35 l=24
XRR7  R6    R7    VSS sky130_fd_pr__res_high_po_0p35 l=24
XRR8  R7    R8    VSS sky130_fd_pr__res_high_po_0p35 l=24
XRR9  R8    VSS   VSS sky130_fd_pr__res_high_po_0p35 l=24

* feed-forward caps against the pair's gate, reference filter
XCSP  OUTP  SENSE sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCSN  OUTN  SENSE sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCR   REF   VSS   sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* ---------------------------------------------------------------------------
* Error amplifier
* ---------------------------------------------------------------------------

* Tail from VBP, as the stage-1 tail and I2, so the balance point is a PMOS
* ratio: 11 units = 2 x (16.5 load units / 3).
XMET  ETAIL VBP   VDD   VDD   sky130_fd_pr__pfet_01v8 W=88 L=0.5 nf=11 ad=25.5 as=25.5 pd=14.4 ps=14.4
* pair in weak inversion, L = 0.2 as the input pair, area for offset
XME1  VCTL_OUT SENSE ETAIL ETAIL sky130_fd_pr__pfet_01v8 W=80 L=0.2 nf=8 ad=23.2 as=23.2 pd=4.64 ps=24.6
XME2  ED2   REF   ETAIL ETAIL sky130_fd_pr__pfet_01v8 W=80 L=0.2 nf=8 ad=23.2 as=23.2 pd=4.64 ps=24.6

* ---------------------------------------------------------------------------
* VCTL diode and slow path
* ---------------------------------------------------------------------------

* two fingers of a load half, 1:3 against it
XMD   VCTL_OUT VCTL_OUT VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=1.16 ps=5.16
* matching diode on the other side of the pair
XMD2  ED2   ED2   VSS   VSS   sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=1.16 ps=5.16
* RC near a tenth of the CM loop bandwidth: 100 kohm, 0.45 pF, 3.5 MHz
XRS1  VCTL_IN S1   VSS sky130_fd_pr__res_high_po_0p35 l=24
XRS2  S1    S2     VSS sky130_fd_pr__res_high_po_0p35 l=24
XRS3  S2    S3     VSS sky130_fd_pr__res_high_po_0p35 l=24
XRS4  S3    VCS    VSS sky130_fd_pr__res_high_po_0p35 l=24
XCS   VCS   VSS    sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

CWS   SENSE    VSS 5f
CWD   VCTL_OUT VSS 10f
CWE   ETAIL    VSS 5f

.ends cmfb
