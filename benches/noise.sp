noise: input-referred differential noise from .noise
* ---------------------------------------------------------------------------
* noise.sp  --  input-referred noise density at 1 MHz
* ---------------------------------------------------------------------------

.include $ROOT/cells/driver_core.spice
.include $ROOT/cells/baikal_drive.spice
.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* One differential source drives both inputs, and the 50 ohm source
* resistors are noiseless so that only the circuit's own noise is counted.
* CLK is held high, so the sampling network is in track. The high range
* repeats the analysis with GAIN high.
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vclk    clks   0  {vdd}
Rclk    clks   clk   50
Vcmr    vcmr   0  0.9
Rcm     vcmr   vcm   100
Vdm     dm     0  dc 0 ac 1
Vcm     cmin   0  0.3
Esp     sp     cmin  dm 0  0.5
Esn     sn     cmin  dm 0 -0.5
Rsp     sp     inp   50 noisy=0
Rsn     sn     inn   50 noisy=0
Rclamp  clamp  0     1k
Rpd     pd     0     1k
Vgains  gains  0  0
Rgain   gains  gain  1k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------

Xdut    vdd 0 inp inn outp outn vcm clamp above below pd gain baikal_drive
Xload   vddl 0 clk clamp outp outn topp topn adc_load
Xabove  above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
Xbelow  below 0 0 vdd vdd below_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
noise v(outp, outn) Vdm lin 1 1meg 1meg
setplot noise1
let vn_nv = inoise_spectrum * 1e9
let vout_nv = onoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
echo "vn_out_nv = $&vout_nv"

* high range
let supply = @vdd[dc]
alter vgains dc = $&supply
noise v(outp, outn) Vdm lin 1 1meg 1meg
let vn_nv = inoise_spectrum * 1e9
let vout_nv = onoise_spectrum * 1e9
echo "vn_high_nv = $&vn_nv"
echo "vn_out_high_nv = $&vout_nv"
.endc

.end
