switch_ron: on-resistance of one sampling switch over its input range
* ---------------------------------------------------------------------------
* switch_ron.sp  --  sampling switch alone, on-resistance and supply
* ---------------------------------------------------------------------------

.include $ROOT/cells/sample_switch.spice

* ---------------------------------------------------------------------------
* Supply, phases and input
* ---------------------------------------------------------------------------

* T is high from 20 ns + k * 80 ns for 40 ns (12.5 MS/s), and RST resets the
* plate from 3 ns after T falls until 2 ns before it rises. IN steps through
* 0.4 to 1.4 V, one level a cycle after a first cycle at 0.4 V, and changes
* during the reset. For the last 15 ns of each track the plate draws 100 uA.
VSUP     vdd     0   {vdd}
VT       t       0   pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
VRST     rst     0   pulse(0 {vdd} 63n 100p 100p 34.9n 80n)
VIN      in      0   pwl(0 0.4  150n 0.4  151n 0.5  230n 0.5  231n 0.6  310n 0.6  311n 0.7
+                        390n 0.7  391n 0.8  470n 0.8  471n 0.9  550n 0.9  551n 1.0
+                        630n 1.0  631n 1.1  710n 1.1  711n 1.2  790n 1.2  791n 1.3
+                        870n 1.3  871n 1.4)
ILOAD    bot     0   pulse(0 100u 45n 100p 100p 14.8n 80n)

XSW      vdd 0 in bot t rst 0 sample_switch
XCS      bot     0   sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4   $ 2 pF
XMRST    bot     rst 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

.control
set num_threads=1
option reltol=1e-4
save v(in) v(bot) i(vsup)
tran 50p 980n

* drop across the switch 1 ns before each track ends
set tran_plot = $curplot
let drop = v(in) - v(bot)
let levels = vector(11) * 0
let resistances = vector(11) * 0
let r_max = 0
let k = 0
foreach level 0p4 0p5 0p6 0p7 0p8 0p9 1p0 1p1 1p2 1p3 1p4
  let t_read = (139 + 80 * k) * 1e-9
  meas tran drop_k find drop at=$&t_read
  meas tran in_k find v(in) at=$&t_read
  let r_k = drop_k / 100u
  echo "r_on_{$level}_ohm = $&r_k"
  let levels[k] = in_k
  let resistances[k] = r_k
  let r_max = r_max + (r_k - r_max) * (r_k gt r_max)
  let k = k + 1
end
echo "r_on_max_ohm = $&r_max"
setplot new
let input_v = {$tran_plot}.levels
let r_on = {$tran_plot}.resistances
wrdata ron.txt input_v r_on
setplot $tran_plot

* supply current of the switch at 12.5 MS/s, one cycle at 0.9 V
meas tran isup avg i(vsup) from=500n to=580n
let i_supply = -isup * 1e6
echo "i_supply_ua = $&i_supply"
.endc

.end
