* ---------------------------------------------------------------------------
* sample_switch.spice  --  bootstrapped bottom-plate switch, one side
* ---------------------------------------------------------------------------

.subckt sample_switch VDD VSS IN BOT T RST HOLD

* ---------------------------------------------------------------------------
* Track gating
* ---------------------------------------------------------------------------

* The converter's phase drivers overshoot the rails on their edges, so each
* input passes an RC of about 0.2 ns before any gate of the block.
XRT     T     TF    VSS   sky130_fd_pr__res_high_po_0p35 l=10   $ about 10 kohm; with 18 fF, 0.2 ns
XCTF    TF    VSS   sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XRR     RST   RF    VSS   sky130_fd_pr__res_high_po_0p35 l=10
XCRF    RF    VSS   sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XRH     HOLD  HF    VSS   sky130_fd_pr__res_high_po_0p35 l=10
XCHF    HF    VSS   sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* TI = T and not HOLD; TB is its complement
XMHBP   HB    HF    VDD   VDD   sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ HB is static in operation
XMHBN   HB    HF    VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ minimum
XMTBPT  TB    TF    VDD   VDD   sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ TB rises as T falls, so this sets the start of the hold
XMTBPH  TB    HB    VDD   VDD   sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ HOLD forces TB high
XMTBNH  TB    HB    TBS   VSS   sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ HB on top, so TBS never floats at VDD
XMTBNT  TBS   TF    VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum; TB falls slowly at track start
XMTBK   TBS   HF    VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ holds TBS while HOLD is high, which T would kick below VSS
XMTIP   TI    TB    VDD   VDD   sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives XMKS, XMYP, XMYS and 10 fF
XMTIN   TI    TB    VSS   VSS   sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=2 ad=0.15 as=0.29 pd=1.58 ps=2.58   $ two fingers, so TI falls in about 0.3 ns at ss_cold

* The discharge starts one gate after TI has raised Y, so XMTP is off before
* the gate falls.
XMTDP   TD    TI    VDD   VDD   sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sets the gate's fall, slow enough for XMCHP to bring CBP down with it
XMTDN   TD    TI    VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58   $ minimum
XCTI    TI    VSS   sky130_fd_pr__cap_mim_m3_1 W=2 L=2   $ TI, TD and HB carry 10 fF each, so no edge kicks them past the rails
XCTD    TD    VSS   sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCHB    HB    VSS   sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* ---------------------------------------------------------------------------
* Switch
* ---------------------------------------------------------------------------

XMSW    IN    G     BOT   VSS   sky130_fd_pr__nfet_01v8 W=20   L=0.15 nf=4 ad=3.9 as=5.35 pd=21.56 ps=32.14   $ 87 ohm at 1.4 V, ss_hot, extracted; four fingers with dummies

* ---------------------------------------------------------------------------
* Bootstrap
* ---------------------------------------------------------------------------

* CBN is taken from the bottom plate, not the input, so that the 2 pF plate
* holds it while the gate rises and every input current passes the switch.
XCB     CBP   CBN   sky130_fd_pr__cap_mim_m3_1 W=18 L=18                                                 $ 0.67 pF, so sharing with the gate leaves CBP about 0.2 V below VDD at IN = VSS
XMCHN   CBN   RF    VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58   $ recharge; slow, so XMCHP keeps CBP at VDD as CBN falls
XMCHP   CBP   G     VDD   CBP   sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ recharges CBP to VDD while the gate is low; floating well on CBP
XMBN    CBN   G     BOT   VSS   sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ CBN to the plate above VDD - Vt
XMKS    CBN   TI    BOT   VSS   sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ holds CBN at the plate while the gate rises

* The bottom plate follows the slowly rising gate as a source follower, so
* the top plate stays within 40 mV of VDD at track start.
XMTP    G     Y     CBP   CBP   sky130_fd_pr__pfet_01v8 W=0.42 L=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak: the plate follows the gate at 0.3 (ss_cold) to 0.7 V/ns (ff_cold)
XMYP    Y     TI    VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.5     L=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58   $ minimum; Y at VDD holds XMTP off in hold
XMYS    Y     TI    CBN   VSS   sky130_fd_pr__nfet_01v8 W=0.5     L=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58   $ start, Y to CBN while CBN is low
XMYF    Y     G     CBN   VSS   sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ full swing, Y follows CBN above VDD - Vt

* ---------------------------------------------------------------------------
* Gate discharge
* ---------------------------------------------------------------------------

* Two cascodes share the lifted gate. XMDG, gate on its own drain, holds X1
* a threshold below the gate, so XMDC sees no more than IN; XMDV finishes the
* fall once the gate is below VDD.
XMDG    G     G     X1    VSS   sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ keeps X1 a threshold below the gate in track
XMDV    G     VDD   X1    VSS   sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XMDG, for the fall below VDD
XMDC    X1    VDD   X2    VSS   sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wide with XMOFF, so the reset of the plate kicks the gate by 30 mV at most
XMOFF   X2    TD    VSS   VSS   sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ with XMTDP, sets the gate's fall

.ends sample_switch
