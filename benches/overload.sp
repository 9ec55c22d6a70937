overload: recovery of the samples after a 1.6 V differential overload
* ---------------------------------------------------------------------------
* overload.sp  --  sampled recovery from an output overload
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* CLK rises at 20 ns + k * 80 ns (track) and falls 40 ns later (hold). The
* input asks for 1.6 V differential at the output from the track start at
* 100 ns for six periods, and steps at the track start at 580 ns to an
* input for 0.5 V differential output of the same sign. Each level is the
* output over the closed-loop gain with the 50 ohm sources (0.985 in the
* low range, 1.97 in the high range, AC at 1.17 MHz in track, extracted
* core, mean of tt and ss_hot). The high range runs first.
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vclk    clks   0  pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vsp     sp     0  pwl(0 0.3 100n 0.3 100.1n  0.706 580n  0.706 580.1n 0.4269)
Vsn     sn     0  pwl(0 0.3 100n 0.3 100.1n -0.106 580n -0.106 580.1n 0.1731)
Rsp     sp     inp   50
Rsn     sn     inn   50
Rclamp  clamp  0     1k
Rpd     pd     0     1k
Vgains  gains  0  {vdd}
Rgain   gains  gain  1k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------

Xdut    vdd 0 inp inn outp outn vcm clamp above below pd gain baikal_drive
Xload   vddl 0 clk clamp outp outn topp topn adc_load
Xabove  above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
Xbelow  below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

.save v(topp) v(topn)

.control
set num_threads=1

* every sample, read 5 ns after each CLK fall: one at rest, six in the
* overload, twelve after the release
foreach range 1 0
  if $range = 0
    * Note that the low range takes INN below VSS (-0.49 V at tt), and
    * LEG2N of the open leg switch follows it through RIN2 to -0.47 V,
    * near the forward bias of that switch's junction.
    alter vgains dc = 0
    alter @vsp[pwl] = [ 0 0.3 100n 0.3 100.1n  1.112 580n  1.112 580.1n 0.5538 ]
    alter @vsn[pwl] = [ 0 0.3 100n 0.3 100.1n -0.512 580n -0.512 580.1n 0.0462 ]
    set suffix = ""
  else
    set suffix = "_high"
  end
  tran 100p 1.52u

  set tran_plot = $curplot
  let samp = v(topn) - v(topp)
  let record = vector(19)
  let n = 0
  repeat 19
    let t_read = (65 + 80 * n) * 1e-9
    meas tran s_n find samp at=$&t_read
    let record[n] = s_n
    let n = n + 1
  end
  setplot new
  let samples = {$tran_plot}.record
  set samples_file = "overload{$suffix}.txt"
  wrdata $samples_file samples
  destroy all
end
.endc

.end
