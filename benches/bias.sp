cgm_bias start-up and consumer currents
* ---------------------------------------------------------------------------
* bias.sp  --  bias block start-up and output currents
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

* The bias block has its own ammeter so that the consumers are not counted.
VSUP  vdd   0     PWL(0 0 1u {vdd})
VBIAS vdd   vddb  0

RPD   pd    0     1k
XBIAS vddb 0 vbp vbn vbp2 pd cgm_bias

* ---------------------------------------------------------------------------
* Consumers
* ---------------------------------------------------------------------------

* VBN consumer into a pmos diode
XCN   dn    vbn   0     0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMN   ln    dn    0
XLN   ln    ln    vdd   vdd  sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBP consumer into an nmos diode
XCP   dp    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
VMP   dp    lp    0
XLP   lp    lp    0     0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBP2 consumer into an nmos diode
XCQ   dq    vbp2  vdd   vdd  sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMQ   dq    lq    0
XLQ   lq    lq    0     0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save i(vmn) i(vmp) i(vmq) i(vbias)
.save v(xbias.start)

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

.control
set num_threads=1
tran 1n 4u

* The start-up is off once START rests near VSS. START is read by its net,
* because the extracted block renumbers its devices.
* A failed measure keeps the value set here, which the checks below catch.
let ibn_end    = -1
let ibp_end    = -1
let ibp2_end   = -1
let ibias_end  = -1
let start_end  = -9
let ibp_early  = -1
let ibn_late   = -1
let ibp_late   = -1
let ibp2_late  = -1
let start_late = -9

* final values, 2 us after the ramp
meas tran ibn_end    find i(vmn)   at=3u
meas tran ibp_end    find i(vmp)   at=3u
meas tran ibp2_end   find i(vmq)   at=3u
meas tran ibias_end  find i(vbias) at=3u
meas tran start_end  find v(xbias.start) at=3u

* 300 ns after the ramp
meas tran ibp_early  find i(vmp)   at=1.3u

* one ramp later
meas tran ibn_late    find i(vmn) at=4u
meas tran ibp_late    find i(vmp) at=4u
meas tran ibp2_late   find i(vmq) at=4u
meas tran start_late  find v(xbias.start) at=4u

let failed = 0
if ibn_end <= 0
  let failed = 1
end
if ibp_end <= 0
  let failed = 1
end
if ibp2_end <= 0
  let failed = 1
end
if ibias_end <= 0
  let failed = 1
end
if start_end < -5
  let failed = 1
end
if ibp_early < 0
  let failed = 1
end
if ibn_late <= 0
  let failed = 1
end
if ibp_late <= 0
  let failed = 1
end
if ibp2_late <= 0
  let failed = 1
end
if start_late < -5
  let failed = 1
end

if failed > 0
  echo "bias: a measure failed or a consumer carries no current"
else
  let ibn_ua    = ibn_end * 1e6
  let ibp_ua    = ibp_end * 1e6
  let ibp2_ua   = ibp2_end * 1e6
  let ibias_ua  = ibias_end * 1e6
  let start_mv = start_end * 1000
  let bias_ratio = ibp_early / ibp_end
  let ibn_late_ua    = ibn_late * 1e6
  let ibp_late_ua    = ibp_late * 1e6
  let ibp2_late_ua   = ibp2_late * 1e6
  let start_late_mv = start_late * 1000
  echo "ibn_ua = $&ibn_ua"
  echo "ibp_ua = $&ibp_ua"
  echo "ibp2_ua = $&ibp2_ua"
  echo "ibias_ua = $&ibias_ua"
  echo "start_mv = $&start_mv"
  echo "bias_ratio = $&bias_ratio"
  echo "ibn_late_ua = $&ibn_late_ua"
  echo "ibp_late_ua = $&ibp_late_ua"
  echo "ibp2_late_ua = $&ibp2_late_ua"
  echo "start_late_mv = $&start_late_mv"
end
.endc

.end
