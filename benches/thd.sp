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
* 50 ohm sources, so the outputs carry 1 Vpp differential within 2 %. The
* second run has half the input. It starts in the low range, GAIN rises at
* 140 ns, the high-range record follows, and GAIN falls again at 5.82 us,
* so the range change is seen both ways during the tone.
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
Vgains  gains  0  pwl(0 0 1u 0)
Rgain   gains  gain  1k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------

Xdut    vdd 0 inp inn outp outn vcm clamp above below pd gain baikal_drive
Xload   vddl 0 clk clamp outp outn topp topn adc_load
Xabove  above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
Xbelow  below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

.save v(topp) v(topn) v(vdd) i(vdd) v(outp) v(outn) v(gain)

.control
set num_threads=1

* Each analysis opens a plot of its own, so the samples of a record leave
* through a new plot, where wrdata writes no time scale beside them.
let supply = @vdd[dc]
set supply = $&supply
foreach range 0 1
  if $range = 1
    alter @vsp[sin] = [ 0.3  0.12875 976562.5 ]
    alter @vsn[sin] = [ 0.3 -0.12875 976562.5 ]
    alter @vgains[pwl] = [ 0 0 140n 0 140.1n $supply 5.82u $supply 5.8201u 0 ]
    tran 100p 6.5u
    set suffix = "_high"
  else
    tran 100p 5.8u
    set suffix = ""
  end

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
  setplot new
  let samples = {$tran_plot}.record
  set samples_file = "samples{$suffix}.txt"
  wrdata $samples_file samples
  setplot $tran_plot

  * largest top plate above VDD, reached at track starts
  meas tran top_p max v(topp) from=20n
  meas tran top_n max v(topn) from=20n
  let top_kick = top_p + (top_n - top_p) * (top_n gt top_p) - $supply
  echo "top_kick{$suffix}_v = $&top_kick"

  * supply power of the circuit over the record
  let p_supply = -i(vdd) * v(vdd)
  meas tran p_avg avg p_supply from=660n to=5.78u
  let power = p_avg * 1000
  echo "power{$suffix}_mw = $&power"
end

* Common mode of the second run just before each CLK edge, when it is
* settled, and the instants of both range changes, for thd.py.
let vocm = (v(outp) + v(outn)) / 2
let edge_times = vector(162) * 0
let edge_levels = vector(162) * 0
let k = 0
repeat 162
  let t_edge = (19.5 + 40 * k) * 1e-9
  meas tran vocm_edge find vocm at=$&t_edge
  let edge_times[k] = t_edge
  let edge_levels[k] = vocm_edge
  let k = k + 1
end
setplot new
let edge_time = {$tran_plot}.edge_times
let edge_cm = {$tran_plot}.edge_levels
wrdata range_edges.txt edge_time edge_cm
setplot new
let change_time = vector(2)
let change_time[0] = 140e-9
let change_time[1] = 5.82e-6
wrdata range_changes.txt change_time
setplot $tran_plot
wrdata range_wave.txt vocm v(outp) v(outn) v(gain)
.endc

.end
