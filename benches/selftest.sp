selftest: clamp, release and count, sequencer in d_cosim
* ---------------------------------------------------------------------------
* selftest.sp  --  whole-circuit self-test with the sequencer
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc
.include $ROOT/benches/sequencer.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* Reset is released at 100 ns and TEST rises at 210 ns. The clamp then
* runs for four cycles from about 420 ns.
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vclk    clks   0  pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vsp     sp     0  0.3
Vsn     sn     0  0.3
Rsp     sp     inp   50
Rsn     sn     inn   50
Vreset  rsts   0  pwl(0 0 100n 0 100.1n {vdd})
Vtest   tests  0  pwl(0 0 210n 0 210.1n {vdd} 600n {vdd} 600.1n 0)
Rreset  rsts   rst_n 1k
Rtest   tests  test  1k
Rpd     pd     0     1k
Rgain   gain   0     1k

* ---------------------------------------------------------------------------
* Circuit, sequencer and load
* ---------------------------------------------------------------------------

Xdut    vdd 0 inp inn outp outn vcm clamp above below pd gain baikal_drive
Xseq    vdd 0 clk rst_n test above below pd clamp busy done pass
+       count0 count1 count2 count3 count4 count5 sequencer
Xload   vddl 0 clk clamp outp outn topp topn adc_load

.save v(vdd) v(outp) v(outn) v(clamp) v(pass) v(done)
+     v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)

.control
set num_threads=1

* 200 ps steps read the same recovery and count as 100 ps steps at ss_cold
* and ss_hot for about 30 % less CPU time.
tran 200p 1.8u

meas tran supply find v(vdd) at=1u
let half = 0.5 * supply

* release of the clamp
meas tran t_release when v(clamp)=$&half fall=1
meas tran outp_release find v(outp) at=$&t_release
meas tran outn_release find v(outn) at=$&t_release

* Common mode just before each CLK edge, when it is settled. recovery.py
* takes the recovery time from these instants.
set tran_plot = $curplot
let vocm = (v(outp) + v(outn)) / 2
wrdata cm_wave.txt vocm v(clamp)
let edge_times = vector(44) * 0
let edge_levels = vector(44) * 0
let k = 0
repeat 44
  let t_edge = (19.5 + 40 * k) * 1e-9
  meas tran vocm_edge find vocm at=$&t_edge
  let edge_times[k] = t_edge
  let edge_levels[k] = vocm_edge
  let k = k + 1
end
setplot new
let edge_time = {$tran_plot}.edge_times
let edge_cm = {$tran_plot}.edge_levels
wrdata edges.txt edge_time edge_cm
setplot new
let event_time = {$tran_plot}.t_release
wrdata event.txt event_time
setplot $tran_plot

* sequencer result
meas tran pass_level find v(pass) at=1.75u
meas tran done_level find v(done) at=1.75u
meas tran bit0 find v(count0) at=1.75u
meas tran bit1 find v(count1) at=1.75u
meas tran bit2 find v(count2) at=1.75u
meas tran bit3 find v(count3) at=1.75u
meas tran bit4 find v(count4) at=1.75u
meas tran bit5 find v(count5) at=1.75u
let pass_figure  = pass_level gt half
let done_figure  = done_level gt half
let count_figure = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
+ + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half)

echo "pass = $&pass_figure"
echo "done = $&done_figure"
echo "count = $&count_figure"
echo "outp_release_v = $&outp_release"
echo "outn_release_v = $&outn_release"
.endc

.end
