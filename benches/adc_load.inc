* ---------------------------------------------------------------------------
* adc_load.inc  --  bottom-plate sampling network of the converter
* ---------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt adc_load VDD VSS CLK INP INN TOPP TOPN

* Read instant: 5 ns after CLK falls. The bottom plates reach VSS by 3 ns at
* ss_cold, and the top plates are reset to VDD no earlier than 7 ns at ff_cold.
* The sample is -(v(TOPP) - v(TOPN)) there.

* ---------------------------------------------------------------------------
* Phase generation
* ---------------------------------------------------------------------------

* clock buffer
XINCLK   CLK    VSS VSS VDD VDD CLKB   sky130_fd_sc_hd__inv_1
XBFCLK   CLKB   VSS VSS VDD VDD CLKI   sky130_fd_sc_hd__inv_2

* top-plate reset delay, 32 cells for 7 to 16 ns over the corners
XDLY1   CLKI   VSS VSS VDD VDD CLKD1  sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY2   CLKD1  VSS VSS VDD VDD CLKD2  sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY3   CLKD2  VSS VSS VDD VDD CLKD3  sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY4   CLKD3  VSS VSS VDD VDD CLKD4  sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY5   CLKD4  VSS VSS VDD VDD CLKD5  sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY6   CLKD5  VSS VSS VDD VDD CLKD6  sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY7   CLKD6  VSS VSS VDD VDD CLKD7  sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY8   CLKD7  VSS VSS VDD VDD CLKD8  sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY9   CLKD8  VSS VSS VDD VDD CLKD9  sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY10  CLKD9  VSS VSS VDD VDD CLKD10 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY11  CLKD10 VSS VSS VDD VDD CLKD11 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY12  CLKD11 VSS VSS VDD VDD CLKD12 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY13  CLKD12 VSS VSS VDD VDD CLKD13 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY14  CLKD13 VSS VSS VDD VDD CLKD14 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY15  CLKD14 VSS VSS VDD VDD CLKD15 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY16  CLKD15 VSS VSS VDD VDD CLKD16 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY17  CLKD16 VSS VSS VDD VDD CLKD17 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY18  CLKD17 VSS VSS VDD VDD CLKD18 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY19  CLKD18 VSS VSS VDD VDD CLKD19 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY20  CLKD19 VSS VSS VDD VDD CLKD20 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY21  CLKD20 VSS VSS VDD VDD CLKD21 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY22  CLKD21 VSS VSS VDD VDD CLKD22 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY23  CLKD22 VSS VSS VDD VDD CLKD23 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY24  CLKD23 VSS VSS VDD VDD CLKD24 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY25  CLKD24 VSS VSS VDD VDD CLKD25 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY26  CLKD25 VSS VSS VDD VDD CLKD26 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY27  CLKD26 VSS VSS VDD VDD CLKD27 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY28  CLKD27 VSS VSS VDD VDD CLKD28 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY29  CLKD28 VSS VSS VDD VDD CLKD29 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY30  CLKD29 VSS VSS VDD VDD CLKD30 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY31  CLKD30 VSS VSS VDD VDD CLKD31 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY32  CLKD31 VSS VSS VDD VDD CLKD32 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY33  CLKD32 VSS VSS VDD VDD CLKD33 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY34  CLKD33 VSS VSS VDD VDD CLKD34 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY35  CLKD34 VSS VSS VDD VDD CLKD35 sky130_fd_sc_hd__clkdlybuf4s50_1
XDLY36  CLKD35 VSS VSS VDD VDD CLKD   sky130_fd_sc_hd__clkdlybuf4s50_1

* top switches, open from CLK fall until the reset
XINTOP   CLKD   VSS VSS VDD VDD CLKDB  sky130_fd_sc_hd__inv_1
XNRTOP   CLKI   CLKDB  VSS VSS VDD VDD TOPOFF sky130_fd_sc_hd__nor2_1
XBFTOP   TOPOFF VSS VSS VDD VDD TOPG   sky130_fd_sc_hd__buf_4

* Track is delayed by three cells so that the bottom switches open about 1 ns
* after the top switches, which defines the sample on the top plates.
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
XMTOPP   TOPP   TOPG   VDD    VDD    sky130_fd_pr__pfet_01v8 W=30   L=0.15 ad=8.7   as=8.7   pd=60.58 ps=60.58  $ about 100 ohm at ss_cold with full Vgs
XMSWP    INP    GP     BOTP   VSS    sky130_fd_pr__nfet_01v8 W=20   L=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58  $ under 150 ohm at 1.15 V, ss_cold, with 0.85 VDD boost
XMRSTP   BOTP   RST    VSS    VSS    sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ sees only the series plate parasitics in hold

* bootstrap, side P
XCBP     CBPP  CBNP  sky130_fd_pr__cap_mim_m3_1 W=15 L=15  $ 0.46 pF against about 80 fF on the gate
XMCHNP   CBNP   RST    VSS    VSS    sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ recharge, RST keeps it off until the gate is low
XMCHPP   CBPP   GP     VDD    CBPP   sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ recharge, floating well on CBP
XMTPP    GP     YP     CBPP   CBPP   sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ slow enough for XMKS to hold CBN
XMBNP    CBNP   GP     BOTP   VSS    sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ CBN to the plate above VDD - Vt
XMKSP    CBNP   T      BOTP   VSS    sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ holds CBN while the gate rises
XMYPP    YP     T      VDD    VDD    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMYSP    YP     T      CBNP   VSS    sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ start, Y to CBN while CBN is low
XMYFP    YP     GP     CBNP   VSS    sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ full swing, Y follows CBN above VDD - Vt
XMPRP    GP     VDD    XP     VSS    sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ cascode, keeps XMOFF under VDD
XMOFFP   XP     TB     VSS    VSS    sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ slow gate fall, so XMCHP can pull CBP to VDD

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
XMTOPN   TOPN   TOPG   VDD    VDD    sky130_fd_pr__pfet_01v8 W=30   L=0.15 ad=8.7   as=8.7   pd=60.58 ps=60.58  $ about 100 ohm at ss_cold with full Vgs
XMSWN    INN    GN     BOTN   VSS    sky130_fd_pr__nfet_01v8 W=20   L=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58  $ under 150 ohm at 1.15 V, ss_cold, with 0.85 VDD boost
XMRSTN   BOTN   RST    VSS    VSS    sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ sees only the series plate parasitics in hold

* bootstrap, side N
XCBN     CBPN  CBNN  sky130_fd_pr__cap_mim_m3_1 W=15 L=15  $ 0.46 pF against about 80 fF on the gate
XMCHNN   CBNN   RST    VSS    VSS    sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ recharge, RST keeps it off until the gate is low
XMCHPN   CBPN   GN     VDD    CBPN   sky130_fd_pr__pfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ recharge, floating well on CBP
XMTPN    GN     YN     CBPN   CBPN   sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ slow enough for XMKS to hold CBN
XMBNN    CBNN   GN     BOTN   VSS    sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ CBN to the plate above VDD - Vt
XMKSN    CBNN   T      BOTN   VSS    sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ holds CBN while the gate rises
XMYPN    YN     T      VDD    VDD    sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMYSN    YN     T      CBNN   VSS    sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ start, Y to CBN while CBN is low
XMYFN    YN     GN     CBNN   VSS    sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ full swing, Y follows CBN above VDD - Vt
XMPRN    GN     VDD    XN     VSS    sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ cascode, keeps XMOFF under VDD
XMOFFN   XN     TB     VSS    VSS    sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ slow gate fall, so XMCHP can pull CBP to VDD

* plate and wire estimates, side N
CWTOPN  TOPN   VSS 5f
CWBOTN  BOTN   VSS 25f  $ M3 plate to substrate, 1000 um2, and wire
CWGN    GN     VSS 5f
CWCBPN  CBPN   VSS 10f  $ floating n-well of XMCHP and XMTP, and wire
CWCBNN  CBNN   VSS 8f
CWYN    YN     VSS 2f
CWXN    XN     VSS 2f

.ends adc_load
