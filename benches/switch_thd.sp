switch_thd: sampling network alone, 16 coherent samples at 5.47 MHz
* ---------------------------------------------------------------------------
* switch_thd.sp  --  distortion of the sampling switches
* ---------------------------------------------------------------------------

.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Supply, clock and inputs
* ---------------------------------------------------------------------------

* 7 cycles in 16 samples at 12.5 MS/s: 5.46875 MHz, 1 Vpp differential from
* 50 ohm sources at 0.9 V
.param ftone = 5468750
VSUP     vdd      0   {vdd}
VCLK     clk_src  0   pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
RCLK     clk_src  clk 50
VINP     inp_src  0   sin(0.9  0.25 {ftone})
VINN     inn_src  0   sin(0.9 -0.25 {ftone})
RINP     inp_src  inp 50
RINN     inn_src  inn 50

XLOAD    vdd 0 clk 0 inp inn topp topn adc_load

* ---------------------------------------------------------------------------
* Record
* ---------------------------------------------------------------------------

.control
set num_threads=1
option reltol=1e-4
save v(topp) v(topn)
tran 50p 1.67u

* four samples of lead-in, then 16, read 5 ns after each CLK fall
set tran_plot = $curplot
let samp = v(topn) - v(topp)
let record = vector(16)
let k = 0
repeat 16
  let t_read = (65 + 80 * (k + 4)) * 1e-9
  meas tran s_k find samp at=$&t_read
  let record[k] = s_k
  let k = k + 1
end
setplot new
let samples = {$tran_plot}.record
wrdata samples_switch.txt samples
.endc

.end
