thd: 64 coherent samples of a 1 Vpp differential tone
* ---------------------------------------------------------------------------
* thd.sp  --  sampled distortion and supply power
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* 5 cycles in 64 samples at 12.5 MS/s: 976.5625 kHz. The input is 3 % above
* 0.25 V a side, because the closed-loop gain is 0.97 to 0.99 with the
* 50 ohm sources, so the outputs carry 1 Vpp differential within 2 %.
.param ftone = 976562.5
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vclk    clks   0  pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vsp     sp     0  sin(0.3  0.2575 {ftone})
Vsn     sn     0  sin(0.3 -0.2575 {ftone})
Rsp     sp     inp   50
Rsn     sn     inn   50
Rclamp  clamp  0     1k
Rpd     pd     0     1k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------

Xdut    vdd 0 inp inn outp outn vcm clamp above below pd baikal_drive
Xload   vddl 0 clk outp outn topp topn adc_load
Xabove  above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
Xbelow  below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

.save v(topp) v(topn) v(vdd) i(vdd)

.control
set num_threads=1
tran 100p 5.8u

* eight samples of lead-in, then 64, read 5 ns after each CLK fall
set tran_plot = $curplot
let samp = v(topn) - v(topp)
let record = vector(64)
let k = 0
repeat 64
  let t_read = (65 + 80 * (k + 8)) * 1e-9
  meas tran s_k find samp at=$&t_read
  let record[k] = s_k
  let k = k + 1
end

* the record goes out from a plot of its own, since wrdata would write the
* transient's time scale beside it
setplot new
let samples = {$tran_plot}.record
wrdata samples.txt samples
setplot $tran_plot

* supply power of the circuit over the record
let p_supply = -i(vdd) * v(vdd)
meas tran p_avg avg p_supply from=660n to=5.78u
let power = p_avg * 1000
echo "power_mw = $&power"
.endc

.end
