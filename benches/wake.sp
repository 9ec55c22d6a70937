wake: 1 us of power-down from operation, supply current and wake recovery
* ---------------------------------------------------------------------------
* wake.sp  --  power-down current and wake from power-down
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* PD is high from 200 ns to 1.2 us. The circuit runs from its operating
* point before it, and the converter keeps clocking throughout.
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
Rclamp  clamp  0     1k
Vpds    pds    0  pwl(0 0 200n 0 200.1n {vdd} 1.2u {vdd} 1.2001u 0)
Rpd     pds    pd    1k
Rgain   gain   0     1k

* ---------------------------------------------------------------------------
* Circuit, each block's supply through its own ammeter
* ---------------------------------------------------------------------------

Vmbias  vdd    vdd_bias  0
Vmcore  vdd    vdd_core  0
Vmwin   vdd    vdd_win   0
Vmclamp vdd    vdd_clamp 0
Xbias   vdd_bias 0 vbp vbn vbp2 pd cgm_bias
Xcore   vdd_core 0 inp inn outp outn vcm vbp vbp2 fbp fbn fbp fbn vctl vctl
+       a1p a1n gain driver_core
Xwin    vdd_win 0 outp outn vcm vbn above below pd window_comp
Xclamp  vdd_clamp 0 outp outn a1p a1n clamp out_clamp
Xload   vddl 0 clk clamp outp outn topp topn adc_load
Xabove  above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
Xbelow  below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

.save v(outp) v(outn) v(vctl) v(a1p) v(a1n) v(above) v(below) v(xbias.loop)
+     v(xbias.start) i(vmbias) i(vmcore) i(vmwin) i(vmclamp)

.control
set num_threads=1
tran 100p 1.9u

* Supply current over the last two clock periods of power-down. A failed
* measure keeps the value set here, which the check below catches.
let i_bias = 1
let i_core = 1
let i_win = 1
let i_clamp = 1
meas tran i_bias  avg i(vmbias)  from=1.04u to=1.2u
meas tran i_core  avg i(vmcore)  from=1.04u to=1.2u
meas tran i_win   avg i(vmwin)   from=1.04u to=1.2u
meas tran i_clamp avg i(vmclamp) from=1.04u to=1.2u

* levels that start the wake
meas tran vctl_pd  find v(vctl)       at=1.19u
meas tran a1p_pd   find v(a1p)        at=1.19u
meas tran a1n_pd   find v(a1n)        at=1.19u
meas tran loop_pd  find v(xbias.loop) at=1.19u
meas tran above_pd find v(above)      at=1.19u
meas tran below_pd find v(below)      at=1.19u

* Bias current over one clock period, in operation before PD and 300 ns
* after PD falls. A bias that never restarts draws the same current 300 ns
* and 700 ns after the wake, so the ratio is taken to the current before PD.
let i_before = -1
let i_early = -1
meas tran i_before avg i(vmbias) from=0.10u to=0.18u
meas tran i_early  avg i(vmbias) from=1.46u to=1.54u

* Lowest level of START from PD falling to the end of the record. Below
* -0.3 V the drains on START are forward-biased past the range in which
* the kit's models hold.
let start_min = 10
meas tran start_min min v(xbias.start) from=1.2u to=1.9u

if i_bias = 1 or i_before <= 0 or start_min = 10
  echo "wake: a measure failed"
else
  let pd_bias_ua  = abs(i_bias) * 1e6
  let pd_core_ua  = abs(i_core) * 1e6
  let pd_win_ua   = abs(i_win) * 1e6
  let pd_clamp_ua = abs(i_clamp) * 1e6
  let pd_current_ua = abs(i_bias + i_core + i_win + i_clamp) * 1e6
  let ratio = i_early / i_before
  echo "pd_current_ua = $&pd_current_ua"
  echo "pd_bias_ua = $&pd_bias_ua"
  echo "pd_core_ua = $&pd_core_ua"
  echo "pd_window_ua = $&pd_win_ua"
  echo "pd_clamp_ua = $&pd_clamp_ua"
  echo "bias_ratio = $&ratio"
  echo "start_min_v = $&start_min"
  echo "vctl_pd_v = $&vctl_pd"
  echo "a1p_pd_v = $&a1p_pd"
  echo "a1n_pd_v = $&a1n_pd"
  echo "loop_pd_v = $&loop_pd"
  echo "above_pd_v = $&above_pd"
  echo "below_pd_v = $&below_pd"
end

* Common mode just before each CLK edge, when it is settled. recovery.py
* takes the recovery time from these instants.
set tran_plot = $curplot
let vocm = (v(outp) + v(outn)) / 2
wrdata wake_wave.txt vocm v(vctl)
let edge_times = vector(47) * 0
let edge_levels = vector(47) * 0
let k = 0
repeat 47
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
let event_time = 1.2e-6
wrdata event.txt event_time
setplot $tran_plot
.endc

.end
