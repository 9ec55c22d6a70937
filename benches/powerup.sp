powerup: 1 us supply ramp, bias start-up and CM recovery
* ---------------------------------------------------------------------------
* powerup.sp  --  start-up and recovery after a supply ramp
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* The circuit and the converter ramp from 0 to vdd together in 1 us, and
* the clock swings to the converter's supply.
Vdd     vdd    0  pwl(0 0 1u {vdd})
Vddl    vddl   0  pwl(0 0 1u {vdd})
Vclk    clkn   0  pulse(0 1 20n 100p 100p 39.9n 80n)
Bclk    clks   0  v = v(vddl) * v(clkn)
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vsp     sp     0  0.3
Vsn     sn     0  0.3
Rsp     sp     inp   50
Rsn     sn     inn   50
Rclamp  clamp  0     1k
Rpd     pd     0     1k
Rgain   gain   0     1k

* ---------------------------------------------------------------------------
* Circuit, with the bias supply through an ammeter
* ---------------------------------------------------------------------------

Vbiasm  vdd    vdd_bias 0
Xbias   vdd_bias 0 vbp vbn vbp2 pd cgm_bias
Xcore   vdd 0 inp inn outp outn vcm vbp vbp2 fbp fbn fbp fbn vctl vctl
+       a1p a1n gain driver_core
Xwin    vdd 0 outp outn vcm vbn above below pd window_comp
Xclamp  vdd 0 outp outn a1p a1n clamp out_clamp
Xload   vddl 0 clk clamp outp outn topp topn adc_load
Xabove  above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
Xbelow  below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

* every net of the sampling switches and the top-plate switches
.save v(outp) v(outn) i(vbiasm) v(vddl) v(clamp) v(topp) v(topn) v(xload.topg)
+ v(xload.botp) v(xload.botn) v(xload.t) v(xload.rst)
+ v(xload.xswp.g) v(xload.xswp.cbp) v(xload.xswp.cbn) v(xload.xswp.y) v(xload.xswp.x1)
+ v(xload.xswp.x2) v(xload.xswp.tb) v(xload.xswp.tbs) v(xload.xswp.ti) v(xload.xswp.td)
+ v(xload.xswp.hb) v(xload.xswp.tf) v(xload.xswp.rf) v(xload.xswp.hf)
+ v(xload.xswn.g) v(xload.xswn.cbp) v(xload.xswn.cbn) v(xload.xswn.y) v(xload.xswn.x1)
+ v(xload.xswn.x2) v(xload.xswn.tb) v(xload.xswn.tbs) v(xload.xswn.ti) v(xload.xswn.td)
+ v(xload.xswn.hb) v(xload.xswn.tf) v(xload.xswn.rf) v(xload.xswn.hf)

.control
set num_threads=1

* 200 ps steps read the same recovery and bias ratio as 100 ps steps at
* ss_cold and ss_hot for about 30 % less CPU time.
tran 200p 2u
write stress.raw

* bias current over one clock period, 300 ns after the ramp and at the end
meas tran i_early avg i(vbiasm) from=1.26u to=1.34u
meas tran i_final avg i(vbiasm) from=1.90u to=1.98u
let ratio = i_early / i_final
echo "bias_ratio = $&ratio"

* Common mode just before each CLK edge, when it is settled. recovery.py
* takes the recovery time from these instants.
set tran_plot = $curplot
let vocm = (v(outp) + v(outn)) / 2
let edge_times = vector(49) * 0
let edge_levels = vector(49) * 0
let k = 0
repeat 49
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
let event_time = 1e-6
wrdata event.txt event_time
setplot $tran_plot
let ibias = i_final * 1e6
echo "ibias_ua = $&ibias"
.endc

.end
