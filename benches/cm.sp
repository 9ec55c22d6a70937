cm: output common mode, static input, sampling load running
* ---------------------------------------------------------------------------
* cm.sp  --  output common-mode error
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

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
Rpd     pd     0     1k
Vgains  gains  0  0
Rgain   gains  gain  1k

* The mismatch run stays in the low range, because GAIN does not enter the
* CM sense. The deck reads the kit's mismatch switch through this source.
Vmm     mm     0  {MC_MM_SWITCH}
Rmm     mm     0  1k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------

Xdut    vdd 0 inp inn outp outn vcm clamp above below pd gain baikal_drive
Xload   vddl 0 clk clamp outp outn topp topn adc_load
Xabove  above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
Xbelow  below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

.save v(outp) v(outn) v(mm)

.control
set num_threads=1

* 200 ps steps read the same CM error as 100 ps steps within 0.01 mV
* (tt and two mismatch samples) for about 30 % less CPU time.
tran 200p 1u

* common mode at the end of the last track, as the converter samples it
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_end find vocm at=939.5n
let err_mv = abs(vocm_end - 0.9) * 1000
echo "vocm_err_mv = $&err_mv"
echo "vocm_v = $&vocm_end"

* High range, outside the mismatch run. It starts from its own operating
* point and is read at the end of the sixth track phase.
meas tran mismatch find v(mm) at=1n
if mismatch < 0.5
  let supply = @vdd[dc]
  alter vgains dc = $&supply
  tran 200p 0.5u
  let vocm = (v(outp) + v(outn)) / 2
  meas tran vocm_end find vocm at=459.5n
  let err_mv = abs(vocm_end - 0.9) * 1000
  echo "vocm_err_high_mv = $&err_mv"
  echo "vocm_high_v = $&vocm_end"
end
.endc

.end
