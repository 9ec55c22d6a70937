core: output common mode of the drawn core alone on bench bias
* ---------------------------------------------------------------------------
* core.sp  --  output common-mode error, driver_core by itself
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* 20 uA into diodes of the size of the cgm_bias ones, so the mirrors see
* their own densities: 10 uA a unit of 8 um (VBP) and of 4 um (VBP2)
Ibp     vbp    0     20u
XDBP    vbp    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Ibp2    vbp2   0     20u
XDBP2   vbp2   vbp2  vdd  vdd  sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------------------
* Sources and load
* ---------------------------------------------------------------------------

Vdd     vdd    0     {vdd}
Vcmr    vcmr   0     0.9
Rcm     vcmr   vcm   100
Vsp     sp     0     0.3
Vsn     sn     0     0.3
Rsp     sp     inp   50
Rsn     sn     inn   50
Rgain   gain   0     1k
XCLP    outp   0     sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCLN    outn   0     sky130_fd_pr__cap_mim_m3_1 W=31 L=31

* ---------------------------------------------------------------------------
* Core, loop-break pairs joined
* ---------------------------------------------------------------------------

Xcore   vdd 0 inp inn outp outn vcm vbp vbp2 fbp fbn fbp fbn vctl vctl a1p a1n
+       gain driver_core

.save v(outp) v(outn)

.control
set num_threads=1
tran 10n 2u
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_end find vocm at=1.99u
let err_mv = abs(vocm_end - 0.9) * 1000
echo "vocm_err_mv = $&err_mv"
echo "vocm_v = $&vocm_end"
.endc

.end
