stages: stage currents and output load for the model
* ---------------------------------------------------------------------------
* stages.sp  --  large-signal limits of the two amplifier stages
* ---------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* Both stage inputs and the outputs are held by sources, so the currents
* into them are the stage currents. The rest voltages are filled in from
* the operating point of amplifier.sp at the same corner. Every source
* starts at rest for the AC analyses and is then swept in a transient,
* because DC sweeps with the first-stage outputs held need gmin stepping
* at every point. The outputs reach the top of their swing at 60 ns.
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vclk    clks   0  0
Rclk    clks   clk   50
Vcm     vcm    0  0.9
Vin     in     0  0.3
Vgd     gd     0  pwl(0 0 10n 0 60n -0.5 1060n 0.5)
Egp     gp     gcm   gd 0  0.5
Egn     gn     gcm   gd 0 -0.5
Vgcm    gcm    0  @VG_REST@
Va1p    a1p    0  @VA1_REST@
Va1n    a1n    0  @VA1_REST@
Vop     outp   0  pwl(0 @VO_REST@ 10n @VO_REST@ 60n @VO_TOP@)
Von     outn   0  pwl(0 @VO_REST@ 10n @VO_REST@ 60n @VO_TOP@)
Rclamp  clamp  0  1k
Rpd     pd     0  1k
Rgain   gain   0     1k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------

Xbias   vdd 0 vbp vbn vbp2 pd cgm_bias
Xcore   vdd 0 in in op_core on_core vcm vbp vbp2 fbp fbn gp gn vctl vctl a1p a1n
+       gain driver_core
Xclamp  vdd 0 op_core on_core a1p a1n clamp out_clamp
Xload   vddl 0 clk clamp op_core on_core topp topn adc_load
Vmp     outp   op_core  0
Vmn     outn   on_core  0

* Track load, the sampling capacitor of adc_load.inc joined directly, with
* the network in hold, because an operating point cannot charge the
* switches' bootstrap.
XCTP1   vddl   op_core sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTP2   vddl   op_core sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTP3   vddl   op_core sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTP4   vddl   op_core sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN1   vddl   on_core sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN2   vddl   on_core sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN3   vddl   on_core sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN4   vddl   on_core sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

* Sampling capacitor of adc_load.inc, four units. Its switch is left out,
* because the bootstrap is not charged in an operating point.
Vsamp   sampin 0  dc @VO_REST@ ac 1
XCS1    sampin 0  sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCS2    sampin 0  sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCS3    sampin 0  sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCS4    sampin 0  sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

.control
set num_threads=1

* load at the output: sampling network, Cc to A1 and wiring
alter Vop acmag = 1
ac lin 1 10meg 10meg
let y_load = -i(vmp)
print real(y_load) imag(y_load) > load.txt
alter Vop acmag = 0

* sampling capacitor
ac lin 1 10meg 10meg
let y_samp = -i(vsamp)
print real(y_samp) imag(y_samp) > sample.txt

* stage 1: differential current into the held A1 nodes over a 1 us sweep
tran 2n 1060n
let i_stage1 = i(va1n) - i(va1p)
wrdata stage1.txt v(gd) i_stage1

* stage 2: the current that an output can source with its gate low, at the
* top of the output swing
alter Va1p dc = 0
alter Va1n dc = 0
tran 1n 70n
let i_source = abs(i(vop))
meas tran i_top find i_source at=70n
print i_top > stage2.txt
.endc

.end
