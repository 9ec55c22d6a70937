* ---------------------------------------------------------------------------
* cgm_bias.spice  --  constant-gm and threshold-referenced bias
* ---------------------------------------------------------------------------

.subckt cgm_bias VDD VSS VBP VBN VBP2 PD

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------

* nmos pair, K = 4
XMN1  VBN   VBN  VSS    VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 20 uA, two VBN consumer units
XMN2A VBP   VBN  DEGEN  VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58       $ four units of XMN1 give K = 4
XMN2B VBP   VBN  DEGEN  VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XMN2C VBP   VBN  DEGEN  VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XMN2D VBP   VBN  DEGEN  VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58

* degeneration, two units
* Every unit adds an end resistance, so each is shorter than half of the
* former l = 8.5 device. Together they read 4527 ohm against its 4529 ohm
* at tt, which keeps the core current within 0.1 %.
XRCORE1 DEGEN  RCORE1 VSS sky130_fd_pr__res_high_po_0p69 l=3.69                              $ about 4.5 kohm, sets 20 uA a branch at tt
XRCORE2 VSS    RCORE1 VSS sky130_fd_pr__res_high_po_0p69 l=3.69

* pmos mirror
XMP1  VBN   VBP  VDD    VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=2.32 pd=32.58 ps=16.29  $ twice the VBP consumer
XMP2  VBP   VBP  VDD    VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ VBP diode

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* The pull-up is W=0.5 rather than the minimum width because the pfet_01v8
* bin at W=0.42, L=20 stops ngspice at ss, -40 C (negative Pclm).
* Its gate is on PD, so the pull-up is off in power-down and the switches
* that hold START low carry no current.
XMS1  START PD   VDD    VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.0725 pd=1.58 ps=0.79    $ weak pull-up, 0.35 to 1.1 uA
XMS2  START VBN  VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.29 pd=4.58 ps=2.29       $ sinks 10 uA once the core runs
XMS3  VBP   START VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29     $ pulls VBP down while the core is off

* ---------------------------------------------------------------------------
* Threshold-referenced branch
* ---------------------------------------------------------------------------

* threshold sense
XMT1  LOOP  VGS_REF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=0.58 pd=8.58 ps=4.29      $ held at its Vgs for 5 uA
XMT2  LOOP  VBP  VDD    VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29     $ 5 uA bias for XMT1

* threshold resistor, eight units
* The units carry eight end resistances, so each is 8.52 um rather than an
* eighth of the former l = 76 device. They read 36308 ohm against its
* 36320 ohm at tt, and the threshold current stays within 0.1 %.
XRTHR1 VGS_REF RTHR1 VSS sky130_fd_pr__res_high_po_0p69 l=8.52                                 $ about 36 kohm, Vgs over it gives 20 uA
XRTHR2 RTHR2   RTHR1  VSS sky130_fd_pr__res_high_po_0p69 l=8.52
XRTHR3 RTHR2   RTHR3  VSS sky130_fd_pr__res_high_po_0p69 l=8.52
XRTHR4 RTHR4   RTHR3  VSS sky130_fd_pr__res_high_po_0p69 l=8.52
XRTHR5 RTHR4   RTHR5  VSS sky130_fd_pr__res_high_po_0p69 l=8.52
XRTHR6 RTHR6   RTHR5  VSS sky130_fd_pr__res_high_po_0p69 l=8.52
XRTHR7 RTHR6   RTHR7  VSS sky130_fd_pr__res_high_po_0p69 l=8.52
XRTHR8 VSS     RTHR7  VSS sky130_fd_pr__res_high_po_0p69 l=8.52

* The loop has three gain stages. Its dominant pole is placed at LOOP, which
* keeps more than 60 degrees of margin at every corner.
XCLOOP LOOP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30                                          $ about 1.8 pF

* feedback to the resistor
XMT3  MIRROR LOOP VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.29 pd=4.58 ps=2.29      $ 10 uA
XMT4  MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ same density as XMP4
XMT5A VGS_REF MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=0.87 pd=8.58 ps=6.435   $ two units, 20 uA into XRTHR
XMT5B VGS_REF MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=0.87 pd=8.58 ps=6.435

* Loop start-up. TSTART stays low while the loop carries no current, and
* the pull-up then lifts LOOP. The loop would otherwise wait on the 5 uA of
* XMT2 into XCLOOP, which took 300 ns past the end of a supply ramp at ss_cold.
* At W = 1 the pull-up took 65 ns to fill XCLOOP after a wake at ss_cold,
* and stage 2 then came on after the CM loop had driven VCTL to its top,
* so the outputs overshot to 1.36 V.
XMS4  TSTART MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=1.16 pd=16.58 ps=8.29   $ 20 uA once the loop runs
XMS5  TSTART VBN  VSS   VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.29 pd=4.58 ps=2.29       $ sinks 10 uA from the core
XMS6  LOOP  TSTART VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29     $ fills XCLOOP in about 20 ns at ss_cold

* VBP2 output
* The output diode sits outside the loop, so the large gate load of the
* stage-2 sources on VBP2 does not add a pole to it. The branch carries
* about 100 uA so that VBP2 falls to its level within about 15 ns of LOOP.
* At 20 uA it slewed the 1.3 pF of the stage-2 gates for 90 ns after the
* ramp, while stage 1 and the CMFB already ran, and the outputs overshot
* to 1.5 V.
*
* The branch mixes the threshold-referenced current, which falls by a fifth
* from tt to ss_hot, with a constant-gm share, which holds there and falls
* at ss_cold, where the threshold current holds. With the threshold current
* alone the stage-2 NMOS kept 0.27 mA at the +0.25 V crest at ss_hot, and
* its third harmonic gave -57 dBc at 5.86 MHz.
XMN4A VBP2  LOOP VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.29 as=0.3262 pd=2.29 ps=2.576       $ eight units of XMT3, 73 uA at tt
XMN4B VBP2  LOOP VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.29 as=0.3262 pd=2.29 ps=2.576
XMN4C VBP2  LOOP VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.29 as=0.3262 pd=2.29 ps=2.576
XMN4D VBP2  LOOP VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.29 as=0.3262 pd=2.29 ps=2.576
XMN4E VBP2  LOOP VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.29 as=0.3262 pd=2.29 ps=2.576
XMN4F VBP2  LOOP VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.29 as=0.3262 pd=2.29 ps=2.576
XMN4G VBP2  LOOP VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.29 as=0.3262 pd=2.29 ps=2.576
XMN4H VBP2  LOOP VSS    VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.29 as=0.3262 pd=2.29 ps=2.576
XMN6A VBP2  VBN  VSS    VSS sky130_fd_pr__nfet_01v8 W=3.5 L=1 ad=0.5075 as=0.5075 pd=3.79 ps=3.79   $ 0.875 of XMN1 each, 34 uA in all at tt
XMN6B VBP2  VBN  VSS    VSS sky130_fd_pr__nfet_01v8 W=3.5 L=1 ad=0.5075 as=0.5075 pd=3.79 ps=3.79
XMP4A VBP2  VBP2 VDD    VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=1.392 as=1.16 pd=9.948 ps=8.29   $ five 8 um fingers, 1:13 to the sources
XMP4B VBP2  VBP2 VDD    VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=1.392 as=1.16 pd=9.948 ps=8.29
XMP4C VBP2  VBP2 VDD    VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=1.392 as=1.16 pd=9.948 ps=8.29
XMP4D VBP2  VBP2 VDD    VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=1.392 as=1.16 pd=9.948 ps=8.29
XMP4E VBP2  VBP2 VDD    VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=1.392 as=1.16 pd=9.948 ps=8.29

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------

* PD high stops every branch. VBP and VBP2 go to VDD and VBN to VSS, so
* the core, the start-up, the mirrors and every consumer carry no current.
* LOOP goes to VSS, which stops the threshold-referenced loop and empties
* XCLOOP, and TSTART goes to VDD, so XMS6 cannot lift LOOP again. The wake
* therefore starts from the state of a supply ramp: START low with its
* pull-up on, LOOP empty and VBP2 at VDD. Every switch only holds a node
* whose sources are off, so each is near the minimum size, except the wake
* hold of START below.
XMPDINVP PD_B  PD   VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.34 as=0.195 pd=2.68 ps=1.39      $ three switch gates and the delay inverter, about 15 fF
XMPDINVN PD_B  PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.17 as=0.0975 pd=1.68 ps=0.89
XMPDST   START PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.17 as=0.0975 pd=1.68 ps=0.89  $ holds START, XMS1 is off
XMPDBN   VBN   PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.34 as=0.195 pd=2.68 ps=1.39      $ outruns XMP1's 20 uA while VBP rises
XMPDBP   VBP   PD_B VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.39 as=0.39 pd=2.78 ps=2.78      $ lifts the gates of every VBP source
XMPDBP2  VBP2  PD_B VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4 ad=0.78 as=0.78 pd=5.56 ps=5.56      $ lifts the stage-2 gates while XMN4 turns off
XMPDLP   LOOP  PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.34 as=0.195 pd=2.68 ps=1.39      $ empties XCLOOP
XMPDTS   TSTART PD_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.34 as=0.195 pd=2.68 ps=1.39      $ keeps XMS6 off

* Wake hold of START
* The gate of XMS1 (about 85 fF) falls with PD and takes its channel charge
* from START. With XMPDST alone releasing START at the same instant, START
* fell to -0.71 V, so a second switch holds it until PD_DELAY falls, about
* 4 ns after PD at ss_hot. Its delay stage draws no current in either state.
* A 16 ns delay (L = 8) held the start-up back long enough that a wake
* during a supply ramp recovered one clock later at ss_hot. The delay node
* is held by a MIM capacitor rather than a MOS gate, because a long pull-down
* and a gate capacitor, which is small below its threshold, let the
* inverter's edges kick PD_DELAY to -0.28 V and to VDD + 0.06 V.
XMPDDLP  PD_DELAY PD_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.17 as=0.0975 pd=1.68 ps=0.89  $ its rise is not timed, XMPDST holds first
XMPDDLN  PD_DELAY PD_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71   $ weak pull-down sets the delay
XCPDDL   PD_DELAY VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7                                             $ about 100 fF, linear
XMPDSTD  START PD_DELAY VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.39 as=0.535 pd=2.78 ps=4.07     $ sinks the charge of XMS1, START stays above -0.1 V

.ends cgm_bias
