gain: gain of both ranges at 1 MHz, and the range change with the clock stopped
* ---------------------------------------------------------------------------
* gain.sp  --  gain ratio, input resistance and range change
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* The inputs carry 1 V differential of AC behind their 50 ohm sources, so
* the gain is taken from the source voltage, as the other benches state it.
* The transient at the end stops the converter clock in hold and changes
* GAIN at 50 ns and back at 700 ns.
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vclk    clks   0  pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vsp     sp     0  dc 0.3 ac 0.5
Vsn     sn     0  dc 0.3 ac 0.5 180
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

.save v(outp) v(outn) v(inp) v(xdut.fbp) i(vsp)

.control
set num_threads=1

* Each analysis opens a new plot, so results are kept as variables.
* low range
op
let supply = @vdd[dc]
set supply = $&supply
let sum_node = v(xdut.fbp)
set sum_low = $&sum_node
ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn))
let rin = mag(v(inp) / i(vsp))
set gain_low = $&gain
set rin_low = $&rin

* high range
alter @vgains[pwl] = [ 0 $supply 1u $supply ]
op
let sum_node = v(xdut.fbp)
set sum_high = $&sum_node
ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn))
let rin = mag(v(inp) / i(vsp))
let ratio = gain / $gain_low
echo "gain_low = $gain_low"
echo "gain_high = $&gain"
echo "gain_ratio = $&ratio"
echo "rin_low_ohm = $rin_low"
echo "rin_high_ohm = $&rin"
echo "sum_node_low_v = $sum_low"
echo "sum_node_high_v = $sum_high"

* range change with the clock stopped
alter @vclk[pulse] = [ 0 0 20n 100p 100p 39.9n 80n ]
alter @vgains[pwl] = [ 0 0 50n 0 50.1n $supply 700n $supply 700.1n 0 ]
tran 100p 1.35u
let vocm = (v(outp) + v(outn)) / 2
let instant = time
wrdata range_edges.txt instant vocm
setplot new
let change_time = vector(2)
let change_time[0] = 50e-9
let change_time[1] = 700e-9
wrdata range_changes.txt change_time
.endc

.end
