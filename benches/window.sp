window_comp thresholds and delay on common-mode ramps
* ---------------------------------------------------------------------------
* window.sp  --  window comparator thresholds, delay and supply current
* ---------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------------------
* Common-mode profile
* ---------------------------------------------------------------------------

* Thresholds are read on the slow ramps (0.05 mV/ns), where the comparator's
* lag adds well under 0.5 mV. Delay is read on the 0.5 mV/ns ramps.
.param cm_low    = 0.86
.param cm_high   = 0.94
.param diff_half = 0.1
.param slope_slow = 5e4
.param slope_fast = 5e5
.param t_slow    = {(cm_high - cm_low) / slope_slow}
.param t_fast    = {(cm_high - cm_low) / slope_fast}
.param t1 = 200n
.param t2 = {t1 + t_slow}
.param t3 = {t2 + 100n}
.param t4 = {t3 + t_slow}
.param t5 = {t4 + 100n}
.param t6 = {t5 + t_fast}
.param t7 = {t6 + 100n}
.param t8 = {t7 + t_fast}

* ---------------------------------------------------------------------------
* Supply, bias and reference
* ---------------------------------------------------------------------------

VSUP  vdd   0     {vdd}
VWIN  vdd   vddw  0
RPD   pd    0     1k
XBIAS vdd   0     vbp vbn vbp2 pd cgm_bias

VREF  vref  0     0.9
RREF  vref  vcm   100

* ---------------------------------------------------------------------------
* Driven outputs
* ---------------------------------------------------------------------------

* Both outputs carry 0.2 V differential so that the averaging is exercised.
VOUTP sp 0 PWL(0 {cm_low+diff_half} {t1} {cm_low+diff_half} {t2} {cm_high+diff_half}
+ {t3} {cm_high+diff_half} {t4} {cm_low+diff_half} {t5} {cm_low+diff_half}
+ {t6} {cm_high+diff_half} {t7} {cm_high+diff_half} {t8} {cm_low+diff_half})
VOUTN sn 0 PWL(0 {cm_low-diff_half} {t1} {cm_low-diff_half} {t2} {cm_high-diff_half}
+ {t3} {cm_high-diff_half} {t4} {cm_low-diff_half} {t5} {cm_low-diff_half}
+ {t6} {cm_high-diff_half} {t7} {cm_high-diff_half} {t8} {cm_low-diff_half})
RSP   sp    outp  50
RSN   sn    outn  50

* ---------------------------------------------------------------------------
* Comparator and sequencer inputs
* ---------------------------------------------------------------------------

XWIN  vddw 0 outp outn vcm vbn above below pd window_comp

XLOADA above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
XLOADB below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

.save v(outp) v(outn) v(above) v(below) v(vdd) i(vwin) i(vref)

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

.control
set num_threads=1
tran 0.5n 4.2u

let cm   = (v(outp) + v(outn)) / 2
let half = vecmax(v(vdd)) / 2

* A failed measure keeps the value set here, which the checks below catch.
let above_rise = -1
let above_fall = -1
let below_rise = -1
let below_fall = -1
let t_above_rise = -1
let t_above_fall = -1
let t_below_rise = -1
let t_below_fall = -1
let t_cm_above_rise = -1
let t_cm_above_fall = -1
let t_cm_below_rise = -1
let t_cm_below_fall = -1
let iq    = -1
let ivcm  = 1

* slow ramps: thresholds
meas tran above_rise find cm when v(above)=half rise=1
meas tran above_fall find cm when v(above)=half fall=1
meas tran below_fall find cm when v(below)=half fall=1
meas tran below_rise find cm when v(below)=half rise=1

* fast ramps: output edges
meas tran t_above_rise when v(above)=half rise=2
meas tran t_above_fall when v(above)=half fall=2
meas tran t_below_fall when v(below)=half fall=2
meas tran t_below_rise when v(below)=half rise=2

* static current, ABOVE low and BELOW high
meas tran iq   avg i(vwin) from=100n to=200n
meas tran ivcm avg i(vref) from=100n to=200n

let failed = 0
if above_rise <= 0
  let failed = 1
end
if above_fall <= 0
  let failed = 1
end
if below_rise <= 0
  let failed = 1
end
if below_fall <= 0
  let failed = 1
end
if t_above_rise <= 0
  let failed = 1
end
if t_above_fall <= 0
  let failed = 1
end
if t_below_rise <= 0
  let failed = 1
end
if t_below_fall <= 0
  let failed = 1
end
if iq <= 0
  let failed = 1
end
if ivcm >= 0
  let failed = 1
end

* fast ramps: the common mode crossing each slow-ramp threshold
if failed = 0
  meas tran t_cm_above_rise when cm=$&above_rise rise=2
  meas tran t_cm_above_fall when cm=$&above_fall fall=2
  meas tran t_cm_below_fall when cm=$&below_fall rise=2
  meas tran t_cm_below_rise when cm=$&below_rise fall=2
  if t_cm_above_rise <= 0
    let failed = 1
  end
  if t_cm_above_fall <= 0
    let failed = 1
  end
  if t_cm_below_rise <= 0
    let failed = 1
  end
  if t_cm_below_fall <= 0
    let failed = 1
  end
end

if failed > 0
  echo "window: a measure failed"
else
  let thr_above_rise_mv = above_rise * 1e3
  let thr_above_fall_mv = above_fall * 1e3
  let thr_below_rise_mv = below_rise * 1e3
  let thr_below_fall_mv = below_fall * 1e3

  let err = vector(4)
  let err[0] = abs(thr_above_rise_mv - 915)
  let err[1] = abs(thr_above_fall_mv - 915)
  let err[2] = abs(thr_below_rise_mv - 885)
  let err[3] = abs(thr_below_fall_mv - 885)
  let thr_err_mv = vecmax(err)

  * outer edges of the window
  let upper = vector(2)
  let upper[0] = thr_above_rise_mv
  let upper[1] = thr_above_fall_mv
  let thr_upper_max_mv = vecmax(upper)
  let lower = vector(2)
  let lower[0] = thr_below_rise_mv
  let lower[1] = thr_below_fall_mv
  let thr_lower_min_mv = vecmin(lower)

  let delay = vector(4)
  let delay[0] = t_above_rise - t_cm_above_rise
  let delay[1] = t_above_fall - t_cm_above_fall
  let delay[2] = t_below_rise - t_cm_below_rise
  let delay[3] = t_below_fall - t_cm_below_fall
  let delay_ns = vecmax(delay) * 1e9

  let iq_ua   = iq * 1e6
  let ivcm_ua = -ivcm * 1e6

  echo "thr_above_rise_mv = $&thr_above_rise_mv"
  echo "thr_above_fall_mv = $&thr_above_fall_mv"
  echo "thr_below_rise_mv = $&thr_below_rise_mv"
  echo "thr_below_fall_mv = $&thr_below_fall_mv"
  echo "thr_err_mv = $&thr_err_mv"
  echo "thr_upper_max_mv = $&thr_upper_max_mv"
  echo "thr_lower_min_mv = $&thr_lower_min_mv"
  echo "delay_ns = $&delay_ns"
  echo "iq_ua = $&iq_ua"
  echo "ivcm_ua = $&ivcm_ua"
end
.endc

.end
