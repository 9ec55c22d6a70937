thd_nyq: 32 coherent samples of a 1 Vpp differential tone at 5.86 MHz
* ---------------------------------------------------------------------------
* thd_nyq.sp  --  sampled distortion near Nyquist
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vclk    clks   0  pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vsp     sp     0  sin(0.3  0.258 5859375)
Vsn     sn     0  sin(0.3 -0.258 5859375)
Rsp     sp     inp   50
Rsn     sn     inn   50
Rclamp  clamp  0     1k
Rpd     pd     0     1k
Vgains  gains  0  pwl(0 0 1u 0)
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
let supply = @vdd[dc]
set supply = $&supply

* 15 cycles in 32 samples at 12.5 MS/s: 5.859375 MHz, one run a range with
* GAIN held from the start, each ending at its last sample. The sampled tone
* at 5.86 MHz is 0.2 to 1 % below the one at 1 MHz for the same input, so
* the amplitudes are set apart to keep 1 Vpp differential at the outputs.
foreach range 0 1
  if $range = 1
    alter @vsp[sin] = [ 0.3  0.1298 5859375 ]
    alter @vsn[sin] = [ 0.3 -0.1298 5859375 ]
    alter @vgains[pwl] = [ 0 $supply 1u $supply ]
    set suffix = "_high"
  else
    alter @vsp[sin] = [ 0.3  0.258  5859375 ]
    alter @vsn[sin] = [ 0.3 -0.258  5859375 ]
    alter @vgains[pwl] = [ 0 0 1u 0 ]
    set suffix = ""
  end
  tran 100p 3.19u

  * eight samples of lead-in, then 32, read 5 ns after each CLK fall
  set tran_plot = $curplot
  let samp = v(topn) - v(topp)
  let record = vector(32)
  let k = 0
  repeat 32
    let t_read = (65 + 80 * (k + 8)) * 1e-9
    meas tran s_k find samp at=$&t_read
    let record[k] = s_k
    let k = k + 1
  end
  setplot new
  let samples = {$tran_plot}.record
  set samples_file = "samples_nyq{$suffix}.txt"
  wrdata $samples_file samples
  setplot $tran_plot
end
.endc

.end
