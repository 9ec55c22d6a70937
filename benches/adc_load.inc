* ---------------------------------------------------------------------------
* adc_load.inc  --  bottom-plate sampling network of the converter
* ---------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt adc_load VDD VSS CLK INP INN TOPP TOPN

* The held value must be read 5 ns after CLK falls, as -(v(TOPP) - v(TOPN)).
* The bottom plates are at VSS from 4 ns at ss_cold, and the top plates are
* reset to VDD from 10 ns at ff_cold, so the window is open at every corner.

* ---------------------------------------------------------------------------
* Phase generation
* ---------------------------------------------------------------------------

* clock buffer
XINCLK   CLK    VSS VSS VDD VDD CLKB   sky130_fd_sc_hd__inv_1
XBFCLK   CLKB   VSS VSS VDD VDD CLKI   sky130_fd_sc_hd__inv_2

* Top-plate reset delay: one RC stage into a buffer. A chain of 36 delay
* cells did the same and took six times the CPU time of the whole bench.
XRDLY    CLKI   CLKR   VSS sky130_fd_pr__res_high_po_0p35 l=77   $ about 78 kohm
XCDLY    CLKR   VSS    sky130_fd_pr__cap_mim_m3_1 W=10 L=10       $ 0.2 pF: reset 10 ns (ff_cold) to 20 ns (ss_cold) after CLK falls
XBFDLY   CLKR   VSS VSS VDD VDD CLKD   sky130_fd_sc_hd__buf_1
CWCLKR   CLKR   VSS 3f

* top switches, open from CLK fall until the reset
XINTOP   CLKD   VSS VSS VDD VDD CLKDB  sky130_fd_sc_hd__inv_1
XNRTOP   CLKI   CLKDB  VSS VSS VDD VDD TOPOFF sky130_fd_sc_hd__nor2_1
XBFTOP   TOPOFF VSS VSS VDD VDD TOPG   sky130_fd_sc_hd__buf_4

* Track is delayed by three cells, so the bottom switches open 0.7 to 2 ns
* after the top switches and the sample is set on the top plates.
XDLYB1   CLKB   VSS VSS VDD VDD CLKBD1 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLYB2   CLKBD1 VSS VSS VDD VDD CLKBD2 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLYB3   CLKBD2 VSS VSS VDD VDD CLKBD  sky130_fd_sc_hd__clkdlybuf4s50_1

* non-overlapping track and reset
XNRTRK   CLKBD  RSTD   VSS VSS VDD VDD TRACK  sky130_fd_sc_hd__nor2_1
XBFTRK   TRACK  VSS VSS VDD VDD T      sky130_fd_sc_hd__buf_2
XINTRK   T      VSS VSS VDD VDD TB     sky130_fd_sc_hd__inv_2
XDLYT1   T      VSS VSS VDD VDD TD1    sky130_fd_sc_hd__clkdlybuf4s50_1
XDLYT2   TD1    VSS VSS VDD VDD TD     sky130_fd_sc_hd__clkdlybuf4s50_1
XNRRST   CLKI   TD     VSS VSS VDD VDD RESET  sky130_fd_sc_hd__nor2_1
XBFRST   RESET  VSS VSS VDD VDD RST    sky130_fd_sc_hd__buf_2
XDLYR1   RST    VSS VSS VDD VDD RD1    sky130_fd_sc_hd__clkdlybuf4s50_1
XDLYR2   RD1    VSS VSS VDD VDD RSTD   sky130_fd_sc_hd__clkdlybuf4s50_1

* wire estimates
CWTOPG   TOPG   VSS 10f
CWT      T      VSS 5f
CWTB     TB     VSS 5f
CWRST    RST    VSS 8f

* ---------------------------------------------------------------------------
* Sampling network
* ---------------------------------------------------------------------------

* sampling capacitor, side P
XCSP1    TOPP   BOTP   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6  $ four 0.5 pF units make 2 pF
XCSP2    TOPP   BOTP   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCSP3    TOPP   BOTP   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCSP4    TOPP   BOTP   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

* switches, side P
XMTOPP   TOPP   TOPG   VDD    VDD    sky130_fd_pr__pfet_01v8 W=30   L=0.15 ad=8.7   as=8.7   pd=60.58 ps=60.58   $ 140 ohm at ss_cold
XMSWP    INP    GP     BOTP   VSS    sky130_fd_pr__nfet_01v8 W=20   L=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58   $ 83 ohm at 1.15 V, ss_hot
XMRSTP   BOTP   RST    VSS    VSS    sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ the open top leaves only parasitics to discharge

* bootstrap, side P
* CBN is taken from the bottom plate, not the input, so that the 2 pF plate
* holds it while the gate rises and every input current passes the switch.
XCBP     CBPP   CBNP   sky130_fd_pr__cap_mim_m3_1 W=15 L=15  $ 0.46 pF lifts the gate by 0.87 VDD
XMCHNP   CBNP   RST    VSS    VSS    sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ recharge, RST keeps it off until the gate is low
XMCHPP   CBPP   GP     VDD    CBPP   sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58    $ recharge, floating well on CBP
XMTPP    GP     YP     CBPP   CBPP   sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ slow enough for XMKS to hold CBN
XMBNP    CBNP   GP     BOTP   VSS    sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58    $ CBN to the plate above VDD - Vt
XMKSP    CBNP   T      BOTP   VSS    sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58    $ holds CBN while the gate rises
XMYPP    YP     T      VDD    VDD    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMYSP    YP     T      CBNP   VSS    sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ start, Y to CBN while CBN is low
XMYFP    YP     GP     CBNP   VSS    sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ full swing, Y follows CBN above VDD - Vt
XMPRP    GP     VDD    XP     VSS    sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ cascode, strong so that X stays near VDD - Vt
XMOFFP   XP     TB     VSS    VSS    sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ slow gate fall, so XMCHP can pull CBP to VDD

* plate and wire estimates, side P
CWTOPP  TOPP   VSS 5f
CWBOTP  BOTP   VSS 25f  $ M3 plate to substrate, 1000 um2, and wire
CWGP    GP     VSS 5f
CWCBPP  CBPP   VSS 10f  $ floating n-well of XMCHP and XMTP, and wire
CWCBNP  CBNP   VSS 8f
CWYP    YP     VSS 2f
CWXP    XP     VSS 2f

* sampling capacitor, side N
XCSN1    TOPN   BOTN   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6  $ four 0.5 pF units make 2 pF
XCSN2    TOPN   BOTN   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCSN3    TOPN   BOTN   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCSN4    TOPN   BOTN   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

* switches, side N
XMTOPN   TOPN   TOPG   VDD    VDD    sky130_fd_pr__pfet_01v8 W=30   L=0.15 ad=8.7   as=8.7   pd=60.58 ps=60.58   $ 140 ohm at ss_cold
XMSWN    INN    GN     BOTN   VSS    sky130_fd_pr__nfet_01v8 W=20   L=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58   $ 83 ohm at 1.15 V, ss_hot
XMRSTN   BOTN   RST    VSS    VSS    sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ the open top leaves only parasitics to discharge

* bootstrap, side N
XCBN     CBPN   CBNN   sky130_fd_pr__cap_mim_m3_1 W=15 L=15  $ 0.46 pF lifts the gate by 0.87 VDD
XMCHNN   CBNN   RST    VSS    VSS    sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ recharge, RST keeps it off until the gate is low
XMCHPN   CBPN   GN     VDD    CBPN   sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58    $ recharge, floating well on CBP
XMTPN    GN     YN     CBPN   CBPN   sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ slow enough for XMKS to hold CBN
XMBNN    CBNN   GN     BOTN   VSS    sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58    $ CBN to the plate above VDD - Vt
XMKSN    CBNN   T      BOTN   VSS    sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58    $ holds CBN while the gate rises
XMYPN    YN     T      VDD    VDD    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMYSN    YN     T      CBNN   VSS    sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ start, Y to CBN while CBN is low
XMYFN    YN     GN     CBNN   VSS    sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ full swing, Y follows CBN above VDD - Vt
XMPRN    GN     VDD    XN     VSS    sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ cascode, strong so that X stays near VDD - Vt
XMOFFN   XN     TB     VSS    VSS    sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ slow gate fall, so XMCHP can pull CBP to VDD

* plate and wire estimates, side N
CWTOPN  TOPN   VSS 5f
CWBOTN  BOTN   VSS 25f  $ M3 plate to substrate, 1000 um2, and wire
CWGN    GN     VSS 5f
CWCBPN  CBPN   VSS 10f  $ floating n-well of XMCHP and XMTP, and wire
CWCBNN  CBNN   VSS 8f
CWYN    YN     VSS 2f
CWXN    XN     VSS 2f

.ends adc_load
