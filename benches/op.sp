op: operating points of the amplifier at rest and at the crest
* ---------------------------------------------------------------------------
* op.sp  --  input pair headroom and first-stage levels
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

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
Vgains  gains  0     0
Rgain   gains  gain  1k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------

Xdut    vdd 0 inp inn outp outn vcm clamp above below pd gain baikal_drive
Xload   vddl 0 clk clamp outp outn topp topn adc_load
Xabove  above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
Xbelow  below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Stage-2 replica
* ---------------------------------------------------------------------------

* The extracted core renumbers its devices, so XM5P's current can't be read
* by name. A copy of it, whose gate and drain follow A1P and OUTP, carries the
* same current at an operating point.
Egate5  gate5   0  xdut.a1p  0  1
Edrain5 drain5  0  outp      0  1
Vid5    drain5  d5  0
* XM5P's size
XM5R    d5 gate5 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=4.64 ps=14.6

.control
set num_threads=1

* The core is simulated from its extraction, where the amplifier's tail
* net is named xota_tail.
* at rest
op
set rest = $curplot
let i5_rest = i(vid5) * 1000
let vgs1_rest = v(xdut.xcore.xota_tail) - v(xdut.fbp)
let vsd_rest = v(vdd) - v(xdut.xcore.xota_tail)
let sum_rest = v(xdut.fbp)
let a1_rest = v(xdut.a1p)

* at the +0.25 V crest of OUTP
alter Vsp dc = 0.05
alter Vsn dc = 0.55
op
let vgs1_crest = v(xdut.xcore.xota_tail) - v(xdut.fbn)
let vsd_crest = v(vdd) - v(xdut.xcore.xota_tail)
let outp_crest = v(outp)
let a1_crest = v(xdut.a1p)
let i5_crest = i(vid5) * 1000

let vgs1 = {$rest}.vgs1_rest
if vgs1_crest gt vgs1
  let vgs1 = vgs1_crest
end
let vsd = {$rest}.vsd_rest
if vsd_crest lt vsd
  let vsd = vsd_crest
end
let sum_rest = {$rest}.sum_rest
let a1_rest = {$rest}.a1_rest
echo "vgs1_v = $&vgs1"
echo "tail_vsd_v = $&vsd"
echo "sum_v = $&sum_rest"
echo "a1_rest_v = $&a1_rest"
echo "a1_crest_v = $&a1_crest"
echo "outp_crest_v = $&outp_crest"
let i5_rest = {$rest}.i5_rest
echo "i5_rest_ma = $&i5_rest"
echo "i5_crest_ma = $&i5_crest"

* high range, where half the input gives the same crest
let supply = @vdd[dc]
alter vgains dc = $&supply
alter Vsp dc = 0.3
alter Vsn dc = 0.3
op
set rest_high = $curplot
let i5_rest_high = i(vid5) * 1000
alter Vsp dc = 0.175
alter Vsn dc = 0.425
op
let i5_crest_high = i(vid5) * 1000
let outp_crest_high = v(outp)
let i5_rest_high = {$rest_high}.i5_rest_high
echo "i5_rest_high_ma = $&i5_rest_high"
echo "i5_crest_high_ma = $&i5_crest_high"
echo "outp_crest_high_v = $&outp_crest_high"
.endc

.end
