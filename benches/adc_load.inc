* ---------------------------------------------------------------------------
* adc_load.inc  --  bottom-plate sampling network of the converter
* ---------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt adc_load VDD VSS CLK HOLD INP INN TOPP TOPN

* The held value must be read 5 ns after CLK falls, as -(v(TOPP) - v(TOPN)).
* The bottom plates are within 0.12 mV of VSS at 5 ns at ss_cold, and the top
* plates are reset to VDD from 10 ns at ff_cold, so the window is open at
* every corner.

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

* Track is delayed by one cell, and the switch's own input filter and
* gating add about 1 ns, so the bottom switches open 0.7 to 1.8 ns after
* the top switches and the sample is set on the top plates.
XDLYB1   CLKB   VSS VSS VDD VDD CLKBD  sky130_fd_sc_hd__clkdlybuf4s50_1

* non-overlapping track and reset
* The reset waits four cells after T, so the switch's gate is low first.
XNRTRK   CLKBD  RSTD   VSS VSS VDD VDD TRACK  sky130_fd_sc_hd__nor2_1
XBFTRK   TRACK  VSS VSS VDD VDD T      sky130_fd_sc_hd__buf_2
XDLYT1   T      VSS VSS VDD VDD TD1    sky130_fd_sc_hd__clkdlybuf4s50_1
XDLYT2   TD1    VSS VSS VDD VDD TD2    sky130_fd_sc_hd__clkdlybuf4s50_1
XDLYT3   TD2    VSS VSS VDD VDD TD3    sky130_fd_sc_hd__clkdlybuf4s50_1
XDLYT4   TD3    VSS VSS VDD VDD TD     sky130_fd_sc_hd__clkdlybuf4s50_1
XNRRST   CLKI   TD     VSS VSS VDD VDD RESET  sky130_fd_sc_hd__nor2_1
XBFRST   RESET  VSS VSS VDD VDD RST    sky130_fd_sc_hd__buf_2
XDLYR1   RST    VSS VSS VDD VDD RD1    sky130_fd_sc_hd__clkdlybuf4s50_1
XDLYR2   RD1    VSS VSS VDD VDD RSTD   sky130_fd_sc_hd__clkdlybuf4s50_1

* wire estimates
CWTOPG   TOPG   VSS 10f
CWT      T      VSS 5f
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
XMTOPP   TOPP   TOPG   VDD    VDD    sky130_fd_pr__pfet_01v8 W=120  L=0.15 ad=34.8  as=34.8  pd=240.58 ps=240.58   $ 35 ohm at ss_cold, so the track-start kick stays within 50 mV at ff_cold
XSWP     VDD    VSS    INP    BOTP   T      RST    HOLD   sample_switch
XMRSTP   BOTP   RST    VSS    VSS    sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ the open top leaves only parasitics to discharge

* plate and wire estimates, side P
CWTOPP  TOPP   VSS 5f
CWBOTP  BOTP   VSS 25f  $ M3 plate to substrate, 1000 um2, and wire

* sampling capacitor, side N
XCSN1    TOPN   BOTN   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6  $ four 0.5 pF units make 2 pF
XCSN2    TOPN   BOTN   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCSN3    TOPN   BOTN   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCSN4    TOPN   BOTN   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

* switches, side N
XMTOPN   TOPN   TOPG   VDD    VDD    sky130_fd_pr__pfet_01v8 W=120  L=0.15 ad=34.8  as=34.8  pd=240.58 ps=240.58   $ 35 ohm at ss_cold, so the track-start kick stays within 50 mV at ff_cold
XSWN     VDD    VSS    INN    BOTN   T      RST    HOLD   sample_switch
XMRSTN   BOTN   RST    VSS    VSS    sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ the open top leaves only parasitics to discharge

* plate and wire estimates, side N
CWTOPN  TOPN   VSS 5f
CWBOTN  BOTN   VSS 25f  $ M3 plate to substrate, 1000 um2, and wire

.ends adc_load
