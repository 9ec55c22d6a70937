macro: output common mode of the extracted macro, static input
* ---------------------------------------------------------------------------
* macro.sp  --  output common mode of the drawn macro
* ---------------------------------------------------------------------------

.include $ROOT/cells/baikal_drive.spice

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
Rclamp  clamp  0     1k
Rpd     pd     0     1k
Rgain   gain   0     1k
XCLP    outp   0     sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCLN    outn   0     sky130_fd_pr__cap_mim_m3_1 W=31 L=31

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------

Xdut    vdd 0 inp inn outp outn vcm clamp above below pd gain baikal_drive

.save v(outp) v(outn) v(above) v(below)

.control
set num_threads=1
tran 1n 500n

* The window comparator must also read the common mode as inside.
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_end find vocm at=490n
meas tran above_end find v(above) at=490n
meas tran below_end find v(below) at=490n
let err_mv = abs(vocm_end - 0.9) * 1000
echo "vocm_err_mv = $&err_mv"
echo "vocm_v = $&vocm_end"
echo "above_v = $&above_end"
echo "below_v = $&below_end"
.endc

.end
