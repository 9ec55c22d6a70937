stab: differential and common-mode loop margins by Tian probes
* ---------------------------------------------------------------------------
* stab.sp  --  DM and CM loop phase margins
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* CLK is held low, so the network is in hold. An operating point cannot
* charge the switches' bootstrap capacitors, and with CLK held high the
* switches stayed open at ss_cold. The track cases therefore join each output
* to four sampling units of its own through RTRK, with no switch resistance.
.param vdiff = 0
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vclk    clks   0  0
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vsp     sp     0  0.3
Vsn     sn     0  0.3
Rsp     sp     inp   50
Rsn     sn     inn   50
Rclamp  clamp  0     1k
Rpd     pd     0     1k
Vgains  gains  0  0
Rgain   gains  gain  1k

* ---------------------------------------------------------------------------
* Circuit with its loops broken
* ---------------------------------------------------------------------------

Xbias   vdd 0 vbp vbn vbp2 pd cgm_bias
Xcore   vdd 0 inp inn outp outn vcm vbp vbp2 fbp fbn gp gn vctl vctl_in a1p a1n
+       gain driver_core
Xwin    vdd 0 outp outn vcm vbn above below pd window_comp
Xclamp  vdd 0 outp outn a1p a1n clamp out_clamp
Xload   vddl 0 clk clamp outp outn topp topn adc_load
Xabove  above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
Xbelow  below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

* track load, the sampling capacitor of adc_load.inc
Rtrkp   outp   trkp    1e12
Rtrkn   outn   trkn    1e12
XCTP1   vddl   trkp    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTP2   vddl   trkp    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTP3   vddl   trkp    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTP4   vddl   trkp    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN1   vddl   trkn    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN2   vddl   trkn    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN3   vddl   trkn    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN4   vddl   trkn    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

* DM probes at FBP-GP and FBN-GN, CM probe at VCTL
Vprp    fbp    gp      dc 0 ac 0
Vprn    fbn    gn      dc 0 ac 0
Iprp    0      fbp     dc 0 ac 0
Iprn    0      fbn     dc 0 ac 0
Vprc    vctl   vctl_in dc 0 ac 0
Iprc    0      vctl    dc 0 ac 0

.control
set num_threads=1

* Cases: track (clkv 1) and hold, at rest and at the +0.25 V output crest,
* in the low range and then with GAIN high. Each case writes the four Tian
* probe responses to loop_KIND_CLKCREST.txt and the slow-path transfer
* VCS/VCTL to slow_CLKCREST.txt, with the prefix high_ in the high range,
* and stab.py computes the loop gains and the slow-path pole.
let supply = @vdd[dc]
foreach range 0 1
  let gain_level = $range * supply
  alter Vgains dc = $&gain_level
  if $range = 0
    set prefix = ""
  else
    set prefix = "high_"
  end
  foreach clkv 1 0
    foreach crest 0 1
      let track_joint = 1e-3 + (1 - $clkv) * 1e12
      alter Rtrkp = $&track_joint
      alter Rtrkn = $&track_joint
      alter Vsp dc = 0.3 - 0.25 * $crest / (1 + $range)
      alter Vsn dc = 0.3 + 0.25 * $crest / (1 + $range)

      * DM, voltage then current injection
      alter Vprp acmag = 1
      alter Vprn acmag = 1
      alter Vprn acphase = 180
      ac dec 40 10 10g
      set vplot = $curplot
      alter Vprp acmag = 0
      alter Vprn acmag = 0
      alter Iprp acmag = 1
      alter Iprn acmag = 1
      alter Iprn acphase = 180
      ac dec 40 10 10g
      alter Iprp acmag = 0
      alter Iprn acmag = 0
      let dm_a = ({$vplot}.i(vprp) - {$vplot}.i(vprn)) / 2
      let dm_b = ({$vplot}.v(fbp) - {$vplot}.v(fbn)) / 2
      let dm_c = (i(vprp) - i(vprn)) / 2
      let dm_d = (v(fbp) - v(fbn)) / 2
      set probe_file = "{$prefix}loop_dm_{$clkv}{$crest}.txt"
      wrdata $probe_file dm_a dm_b dm_c dm_d

      * CM, voltage then current injection
      alter Vprc acmag = 1
      ac dec 40 10 10g
      set vplot = $curplot
      let slow = v(xcore.vcs) / v(vctl_in)
      set slow_file = "{$prefix}slow_{$clkv}{$crest}.txt"
      wrdata $slow_file slow
      alter Vprc acmag = 0
      alter Iprc acmag = 1
      ac dec 40 10 10g
      alter Iprc acmag = 0
      let cm_a = {$vplot}.i(vprc)
      let cm_b = {$vplot}.v(vctl)
      let cm_c = i(vprc)
      let cm_d = v(vctl)
      set probe_file = "{$prefix}loop_cm_{$clkv}{$crest}.txt"
      wrdata $probe_file cm_a cm_b cm_c cm_d
    end
  end
end
.endc

.end
