clamp: output drop, first-stage pull-down and off leakage of the test clamp
* ---------------------------------------------------------------------------
* clamp.sp  --  out_clamp alone, on and off
* ---------------------------------------------------------------------------

.include $ROOT/cells/out_clamp.spice

* ---------------------------------------------------------------------------
* Clamp on, each output into its feedback path
* ---------------------------------------------------------------------------

* The clamp carries the current that RF draws from a clamped output, as in
* driver_core: RF to the summing node, RSH to VSS, RIN and the 50 ohm source
* at 0.3 V. One copy has the low range, the other adds the high range's leg
* (RIN2 and its switch), which lowers the summing node and draws more.
Vdd     vdd    0     {vdd}
Vclamp  clamp  0     {vdd}

Xlow    vdd 0 outp_l outn_l a1p_l a1n_l clamp out_clamp
Xhigh   vdd 0 outp_h outn_h a1p_h a1n_h clamp out_clamp

.subckt feedback out src gain
Vmeter  out    xout  0
XRF     xout   fb    0  sky130_fd_pr__res_high_po_1p41 l=3.14
XRSH    fb     0     0  sky130_fd_pr__res_high_po_1p41 l=3.14
XRIN    in     fb    0  sky130_fd_pr__res_high_po_1p41 l=2.92
XRIN2   in     leg   0  sky130_fd_pr__res_high_po_1p41 l=2.35
XMSW    fb     gain  leg 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=11.16 ps=17.74
Rsrc    src    in    50
.ends feedback

Vsrc    src    0     0.3
Vlow    gain_l 0     0
Vhigh   gain_h 0     {vdd}
XFPL    outp_l src gain_l feedback
XFNL    outn_l src gain_l feedback
XFPH    outp_h src gain_h feedback
XFNH    outn_h src gain_h feedback

* 0.3 mA into each first-stage output, its share of the pair's tail and
* its PMOS source while the outputs are clamped
IA1PL   vdd    a1p_l 0.3m
IA1NL   vdd    a1n_l 0.3m
IA1PH   vdd    a1p_h 0.3m
IA1NH   vdd    a1n_h 0.3m

* ---------------------------------------------------------------------------
* Clamp off, as in power-down
* ---------------------------------------------------------------------------

* Outputs and first-stage outputs at VSS put the whole supply across every
* off device, so its own supply reads the clamp's leakage.
Vddoff  vddoff 0     {vdd}
Xoff    vddoff 0 0 0 0 0 0 out_clamp

.control
set num_threads=1
op

let vdd_v     = v(vdd)
let drop_pl   = vdd_v - v(outp_l)
let drop_nl   = vdd_v - v(outn_l)
let drop_ph   = vdd_v - v(outp_h)
let drop_nh   = vdd_v - v(outn_h)
let drop_low  = max(drop_pl, drop_nl) * 1000
let drop_high = max(drop_ph, drop_nh) * 1000
let out_drop_mv = max(drop_low, drop_high)
let fb_low_ma   = max(abs(i(v.xfpl.vmeter)), abs(i(v.xfnl.vmeter))) * 1000
let fb_high_ma  = max(abs(i(v.xfph.vmeter)), abs(i(v.xfnh.vmeter))) * 1000
let a1_low  = max(v(a1p_l), v(a1n_l)) * 1000
let a1_high = max(v(a1p_h), v(a1n_h)) * 1000
let a1_rise_mv  = max(a1_low, a1_high)
let off_leak_na = abs(i(vddoff)) * 1e9

echo "out_drop_mv = $&out_drop_mv"
echo "out_drop_low_mv = $&drop_low"
echo "fb_low_ma = $&fb_low_ma"
echo "fb_high_ma = $&fb_high_ma"
echo "a1_rise_mv = $&a1_rise_mv"
echo "off_leak_na = $&off_leak_na"
.endc

.end
