amplifier: loop gain, closed-loop transfer and noise for the model
* ---------------------------------------------------------------------------
* amplifier.sp  --  small-signal and DC characterisation of the driver
* ---------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* One differential source drives both 50 ohm inputs, which are noiseless so
* that only the circuit's own noise is counted. CLK is held low and each
* output is joined to its four sampling units directly, as in track,
* because an operating point cannot charge the switches' bootstrap.
*
* GAIN is held low for the low range and raised to VDD at the end for the
* high range by a current source into Rgain. A voltage source there would
* change the low range's matrix, and that doubled the time of its DC sweep
* at ss_hot through gmin stepping.
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vclk    clks   0  0
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vdm     dm     0  dc 0 ac 0
Vcm     cmin   0  0.3
Esp     sp     cmin  dm 0  0.5
Esn     sn     cmin  dm 0 -0.5
Rsp     sp     inp   50 noisy=0
Rsn     sn     inn   50 noisy=0
Rclamp  clamp  0     1k
Rpd     pd     0     1k
Rgain   gain   0     1k
Igain   0      gain  0

* ---------------------------------------------------------------------------
* Circuit with its loops broken at zero-volt probes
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
XCTP1   vddl   outp    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTP2   vddl   outp    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTP3   vddl   outp    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTP4   vddl   outp    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN1   vddl   outn    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN2   vddl   outn    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN3   vddl   outn    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XCTN4   vddl   outn    sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

Vprp    fbp    gp      dc 0 ac 0
Vprn    fbn    gn      dc 0 ac 0
Iprp    0      fbp     dc 0 ac 0
Iprn    0      fbn     dc 0 ac 0
Vprc    vctl   vctl_in dc 0 ac 0
Iprc    0      vctl    dc 0 ac 0

.control
set num_threads=1

* rest point
op
print v(outp) v(outn) v(gp) v(gn) v(a1p) v(a1n) > op.txt

* input-referred noise
alter Vdm acmag = 1
noise v(outp, outn) Vdm dec 10 1k 1g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
alter Vdm acmag = 0

* DM loop, voltage then current injection
alter Vprp acmag = 1
alter Vprn acmag = 1
alter Vprn acphase = 180
ac dec 20 1k 10g
set vplot = $curplot
alter Vprp acmag = 0
alter Vprn acmag = 0
alter Iprp acmag = 1
alter Iprn acmag = 1
alter Iprn acphase = 180
ac dec 20 1k 10g
alter Iprp acmag = 0
alter Iprn acmag = 0
let dm_a = ({$vplot}.i(vprp) - {$vplot}.i(vprn)) / 2
let dm_b = ({$vplot}.v(fbp) - {$vplot}.v(fbn)) / 2
let dm_c = (i(vprp) - i(vprn)) / 2
let dm_d = (v(fbp) - v(fbn)) / 2
wrdata loop_dm.txt dm_a dm_b dm_c dm_d
let forward = {$vplot}.v(outp) - {$vplot}.v(outn)
wrdata forward.txt forward

* CM loop, and the slow path from VCTL to VCS
alter Vprc acmag = 1
ac dec 20 1k 10g
set vplot = $curplot
let slow = v(xcore.vcs) / v(vctl_in)
wrdata slow.txt slow
alter Vprc acmag = 0
alter Iprc acmag = 1
ac dec 20 1k 10g
alter Iprc acmag = 0
let cm_a = {$vplot}.i(vprc)
let cm_b = {$vplot}.v(vctl)
let cm_c = i(vprc)
let cm_d = v(vctl)
wrdata loop_cm.txt cm_a cm_b cm_c cm_d

* closed-loop transfer
alter Vdm acmag = 1
ac dec 20 1k 10g
let gain = v(outp) - v(outn)
wrdata closed.txt gain

* static transfer, 1.2 Vpp differential at the output
dc Vdm -0.6 0.6 0.04
let vod = v(outp) - v(outn)
wrdata transfer.txt vod

* high range: rest point, both loops and the closed-loop transfer
let lift = @vdd[dc] / @rgain[resistance]
alter igain dc = $&lift
alter Vdm acmag = 0
op
print v(outp) v(outn) v(gp) v(gn) v(a1p) v(a1n) > op_high.txt

* Vprn and Iprn keep their phase of 180 degrees from the low range.
alter Vprp acmag = 1
alter Vprn acmag = 1
ac dec 20 1k 10g
set vplot = $curplot
alter Vprp acmag = 0
alter Vprn acmag = 0
alter Iprp acmag = 1
alter Iprn acmag = 1
ac dec 20 1k 10g
alter Iprp acmag = 0
alter Iprn acmag = 0
let dm_a = ({$vplot}.i(vprp) - {$vplot}.i(vprn)) / 2
let dm_b = ({$vplot}.v(fbp) - {$vplot}.v(fbn)) / 2
let dm_c = (i(vprp) - i(vprn)) / 2
let dm_d = (v(fbp) - v(fbn)) / 2
wrdata loop_dm_high.txt dm_a dm_b dm_c dm_d
let forward = {$vplot}.v(outp) - {$vplot}.v(outn)
wrdata forward_high.txt forward

alter Vprc acmag = 1
ac dec 20 1k 10g
set vplot = $curplot
let slow = v(xcore.vcs) / v(vctl_in)
wrdata slow_high.txt slow
alter Vprc acmag = 0
alter Iprc acmag = 1
ac dec 20 1k 10g
alter Iprc acmag = 0
let cm_a = {$vplot}.i(vprc)
let cm_b = {$vplot}.v(vctl)
let cm_c = i(vprc)
let cm_d = v(vctl)
wrdata loop_cm_high.txt cm_a cm_b cm_c cm_d

alter Vdm acmag = 1
ac dec 20 1k 10g
let gain = v(outp) - v(outn)
wrdata closed_high.txt gain
.endc

.end
