thd_sweep: 32 coherent samples of a 1 Vpp differential tone, 1.17 to 5.86 MHz
* ---------------------------------------------------------------------------
* thd_sweep.sp  --  sampled distortion across the first Nyquist zone
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* The tone and GAIN are set by the control block for each record.
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vclk    clks   0  pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vsp     sp     0  sin(0.3  0.25 1meg)
Vsn     sn     0  sin(0.3 -0.25 1meg)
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

* Tones of k cycles in 32 samples at 12.5 MS/s, odd k from 3 to 15. The
* frequencies are written out, because ngspice prints a computed value to
* six digits and the tone would no longer be coherent.
set cycles      = ( 3          5          7          9          11         13         15         )
set frequencies = ( 1.171875e6 1.953125e6 2.734375e6 3.515625e6 4.296875e6 5.078125e6 5.859375e6 )

* Input amplitude a side for a 1 Vpp differential output, 0.25 V over the
* closed-loop gain with the 50 ohm sources. The gain is the mean of tt and
* ss_hot from an AC run with the load in track on the extracted core (low
* range 0.985 to 0.981, high range 1.969 to 1.952 over the seven tones).
set amplitudes_low  = ( 0.2537  0.2538  0.2540  0.2541  0.2544  0.2546  0.2550  )
set amplitudes_high = ( 0.12699 0.12707 0.12719 0.12736 0.12756 0.12780 0.12809 )

let supply = @vdd[dc]
set supply = $&supply

foreach range 0 1
  if $range = 1
    alter @vgains[pwl] = [ 0 $supply 1u $supply ]
    set suffix = "_high"
  else
    set suffix = ""
  end

  let tone = 0
  foreach k $cycles
    let position = tone + 1
    set position = $&position
    set frequency = $frequencies[$position]
    if $range = 1
      set amplitude = $amplitudes_high[$position]
    else
      set amplitude = $amplitudes_low[$position]
    end
    alter @vsp[sin] = [ 0.3  $amplitude $frequency ]
    alter @vsn[sin] = [ 0.3 -$amplitude $frequency ]
    tran 100p 3.2u

    * eight samples of lead-in, then 32, read 5 ns after each CLK fall
    set tran_plot = $curplot
    let samp = v(topn) - v(topp)
    let record = vector(32)
    let n = 0
    repeat 32
      let t_read = (65 + 80 * (n + 8)) * 1e-9
      meas tran s_n find samp at=$&t_read
      let record[n] = s_n
      let n = n + 1
    end
    setplot new
    let samples = {$tran_plot}.record
    set samples_file = "samples_f{$k}{$suffix}.txt"
    wrdata $samples_file samples

    * Each transient keeps its plot, so the finished ones are dropped.
    destroy all
    let tone = tone + 1
  end
end
.endc

.end
