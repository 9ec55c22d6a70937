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
Rgain   gain   0     1k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------

Xdut    vdd 0 inp inn outp outn vcm clamp above below pd gain baikal_drive
Xload   vddl 0 clk outp outn topp topn adc_load
Xabove  above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
Xbelow  below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* The core is simulated from its extraction, where the amplifier's tail
* net is named xota_tail.
* at rest
op
set rest = $curplot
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
.endc

.end
