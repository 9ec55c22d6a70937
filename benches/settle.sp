settle: 1 V differential step into the sampling load
* ---------------------------------------------------------------------------
* settle.sp  --  step settling and sampled error
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* CLK rises at 20 ns + k * 80 ns (track) and falls 40 ns later (hold).
* The step comes at the fourth track start, 260 ns. The input step is 3 %
* above 0.5 V a side, because the closed-loop gain is 0.97 to 0.99 with the
* 50 ohm sources, so the outputs step by 1 V within 2 %. The high range
* repeats the run with GAIN high and half the input step.
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vclk    clks   0  pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vsp     sp     0  pwl(0 0.5575 260n 0.5575 260.1n 0.0425)
Vsn     sn     0  pwl(0 0.0425 260n 0.0425 260.1n 0.5575)
Rsp     sp     inp   50
Rsn     sn     inn   50
Rclamp  clamp  0     1k
Rpd     pd     0     1k
Vgains  gains  0  0
Rgain   gains  gain  1k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------

Xdut    vdd 0 inp inn outp outn vcm clamp above below pd gain baikal_drive
Xload   vddl 0 clk clamp outp outn topp topn adc_load
Xabove  above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
Xbelow  below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

.option reltol=1e-4
.save v(outp) v(outn) v(topp) v(topn)

.control
set num_threads=1
tran 1n 500n

* Output and top-plate differences go to wave.txt. settle.py reads the
* samples 5 ns after each CLK fall and the settling from the step.
let vd   = v(outp) - v(outn)
let samp = v(topn) - v(topp)
wrdata wave.txt vd samp

* The final value is the operating point at the stepped input, so a slow
* tail of any time constant counts against the band. The operating point
* sees CLK low (hold), with the top plates at VDD, the bottom plates at VSS
* and the bottom switches off, so the load draws no DC current, as in a
* settled track. It lacks the recharge of the bottom plates from VSS at each
* track start, so whatever that kick leaves at the end of track counts as
* settling error. settle.py prints the late gap of the transient to the
* operating point as late_gap_pct.
alter @vsp[pwl] = [ 0 0.0425 260n 0.0425 260.1n 0.0425 ]
alter @vsn[pwl] = [ 0 0.5575 260n 0.5575 260.1n 0.5575 ]
op
let vd = v(outp) - v(outn)
wrdata final.txt vd

* high range
let supply = @vdd[dc]
alter vgains dc = $&supply
alter @vsp[pwl] = [ 0 0.42875 260n 0.42875 260.1n 0.17125 ]
alter @vsn[pwl] = [ 0 0.17125 260n 0.17125 260.1n 0.42875 ]
tran 1n 500n
let vd   = v(outp) - v(outn)
let samp = v(topn) - v(topp)
wrdata wave_high.txt vd samp

* final value, high range
alter @vsp[pwl] = [ 0 0.17125 260n 0.17125 260.1n 0.17125 ]
alter @vsn[pwl] = [ 0 0.42875 260n 0.42875 260.1n 0.42875 ]
op
let vd = v(outp) - v(outn)
wrdata final_high.txt vd
.endc

.end
