window_alone: lower threshold of the drawn window comparator by itself
* ---------------------------------------------------------------------------
* window_alone.sp  --  lower window threshold, window_comp alone
* ---------------------------------------------------------------------------

.include $ROOT/cells/window_comp.spice

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* 20 uA into a diode of the size of cgm_bias's XMN1, so the comparator's VBN
* unit (W 2, L 1) carries its own 10 uA
Ibn     vdd    vbn   20u
XDBN    vbn    vbn   0    0    sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Common-mode ramp
* ---------------------------------------------------------------------------

* The common mode falls through the lower threshold at 0.05 mV/ns, where the
* comparator's lag adds well under 0.5 mV, with 0.2 V differential on top.
.param cm_start  = 0.895
.param cm_end    = 0.875
.param diff_half = 0.1
.param slope     = 5e4
.param t_hold    = 200n
.param t_ramp    = {(cm_start - cm_end) / slope}

Vdd     vdd    0     {vdd}
Vref    vref   0     0.9
Rref    vref   vcm   100
Vpd     pd     0     0

VOUTP   sp     0     PWL(0 {cm_start+diff_half} {t_hold} {cm_start+diff_half}
+                        {t_hold+t_ramp} {cm_end+diff_half})
VOUTN   sn     0     PWL(0 {cm_start-diff_half} {t_hold} {cm_start-diff_half}
+                        {t_hold+t_ramp} {cm_end-diff_half})
Rsp     sp     outp  50
Rsn     sn     outn  50

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------

XWIN    vdd 0 outp outn vcm vbn above below pd window_comp

.save v(outp) v(outn) v(below) v(vdd)

.control
set num_threads=1
tran 0.5n 620n

let cm   = (v(outp) + v(outn)) / 2
let half = vecmax(v(vdd)) / 2

* BELOW rises as the common mode leaves the window downwards. A failed
* measure keeps the value set here.
let below_rise = -1
meas tran below_rise find cm when v(below)=half rise=1

if below_rise <= 0
  echo "window_alone: BELOW did not rise on the ramp"
else
  let thr_lower_mv = below_rise * 1e3
  let thr_lower_err_mv = abs(thr_lower_mv - 885)
  echo "thr_lower_mv = $&thr_lower_mv"
  echo "thr_lower_err_mv = $&thr_lower_err_mv"
end
.endc

.end
