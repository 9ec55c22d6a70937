selftest_wake: power-down during a clamp, a test 300 ns after the wake, a high-range test
* ---------------------------------------------------------------------------
* selftest_wake.sp  --  self-test after a power-down that cut a clamp
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc
.include $ROOT/benches/sequencer.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* The first test clamps from 500 to 820 ns. PD rises at 690 ns, in the
* middle of that clamp, and falls at 1.09 us. The second test starts at
* 1.39 us, 300 ns after the wake, and clamps from 1.62 to 1.94 us. GAIN
* rises at 2.6 us with the third test, which clamps from 2.82 to 3.14 us.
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
Vtest   tests  0  pwl(0 0 210n 0 210.1n {vdd} 600n {vdd} 600.1n 0
+                     1.39u 0 1.3901u {vdd} 1.8u {vdd} 1.8001u 0
+                     2.6u 0 2.6001u {vdd} 3.0u {vdd} 3.0001u 0)
Vpds    pds    0  pwl(0 0 690n 0 690.1n {vdd} 1.09u {vdd} 1.0901u 0)
Rreset  rsts   rst_n 1k
Rtest   tests  test  1k
Rpd     pds    pd    1k
Vgains  gains  0  pwl(0 0 2.6u 0 2.6001u {vdd})
Rgain   gains  gain  1k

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

* 200 ps steps read the same PASS, count and recovery as 100 ps steps at
* ss_cold and ss_hot for about 30 % less CPU time.
tran 200p 3.75u

meas tran supply find v(vdd) at=1u
let half = 0.5 * supply

* clamp cut by PD, then the release of the second test's clamp
meas tran clamp_pd find v(clamp) at=720n
meas tran t_release when v(clamp)=$&half fall=2

* common mode at the clock edge before the second TEST
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_wake find vocm at=1.3795u
let wake_cm_mv = abs(vocm_wake - 0.9) * 1000

* Common mode just before each CLK edge, when it is settled. recovery.py
* takes the recovery time from these instants.
set tran_plot = $curplot
wrdata cm_wave.txt vocm v(clamp)
let edge_times = vector(65) * 0
let edge_levels = vector(65) * 0
let k = 0
repeat 65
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

* sequencer result of the second test
meas tran pass_level find v(pass) at=2.55u
meas tran done_level find v(done) at=2.55u
meas tran bit0 find v(count0) at=2.55u
meas tran bit1 find v(count1) at=2.55u
meas tran bit2 find v(count2) at=2.55u
meas tran bit3 find v(count3) at=2.55u
meas tran bit4 find v(count4) at=2.55u
meas tran bit5 find v(count5) at=2.55u
let pass_figure  = pass_level gt half
let done_figure  = done_level gt half
let count_figure = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
+ + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half)

echo "pass = $&pass_figure"
echo "done = $&done_figure"
echo "count = $&count_figure"

* sequencer result of the third test, in the high range
meas tran pass_level find v(pass) at=3.7u
meas tran done_level find v(done) at=3.7u
meas tran bit0 find v(count0) at=3.7u
meas tran bit1 find v(count1) at=3.7u
meas tran bit2 find v(count2) at=3.7u
meas tran bit3 find v(count3) at=3.7u
meas tran bit4 find v(count4) at=3.7u
meas tran bit5 find v(count5) at=3.7u
let pass_figure  = pass_level gt half
let done_figure  = done_level gt half
let count_figure = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
+ + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half)
echo "pass_high = $&pass_figure"
echo "done_high = $&done_figure"
echo "count_high = $&count_figure"
echo "clamp_pd_v = $&clamp_pd"
echo "wake_cm_mv = $&wake_cm_mv"
.endc

.end
