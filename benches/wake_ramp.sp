wake_ramp: power-down raised during a 1 us supply ramp, then the wake
* ---------------------------------------------------------------------------
* wake_ramp.sp  --  wake after power-down raised during a supply ramp
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* The circuit supply ramps from 0 to vdd in 1 us. PD rises halfway up the
* ramp, while the bias is starting, and falls 1 us later. The converter and
* its clock run from their own supply.
Vdd     vdd    0  pwl(0 0 1u {vdd})
Vddl    vddl   0  {vdd}
Vclk    clks   0  pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vsp     sp     0  0.3
Vsn     sn     0  0.3
Rsp     sp     inp   50
Rsn     sn     inn   50
Rclamp  clamp  0     1k
Vpds    pds    0  pwl(0 0 500n 0 500.1n {vdd} 1.5u {vdd} 1.5001u 0)
Rpd     pds    pd    1k
Rgain   gain   0     1k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------

Xdut    vdd 0 inp inn outp outn vcm clamp above below pd gain baikal_drive
Xload   vddl 0 clk clamp outp outn topp topn adc_load

.save v(outp) v(outn)

.control
set num_threads=1

* 200 ps steps read the same recovery as 100 ps steps at ss_cold and
* ss_hot for about 30 % less CPU time.
tran 200p 2.2u

* Common mode just before each CLK edge, when it is settled. recovery.py
* takes the recovery time from these instants.
set tran_plot = $curplot
let vocm = (v(outp) + v(outn)) / 2
let edge_times = vector(54) * 0
let edge_levels = vector(54) * 0
let k = 0
repeat 54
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
let event_time = 1.5e-6
wrdata event.txt event_time
setplot $tran_plot
.endc

.end
