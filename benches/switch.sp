* ---------------------------------------------------------------------------
* switch.sp  --  converter sampling network alone
* ---------------------------------------------------------------------------

.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Supply, clock and inputs
* ---------------------------------------------------------------------------

VSUP     vdd      0   {vdd}
VCLK     clk_src  0   pulse(0 {vdd} 10n 100p 100p 39.9n 80n)
RCLK     clk_src  clk 50

* Each measurement has its own 80 ns cycle, counted from the first CLK rise.
* Cycle 1 takes the charge and supply current at 0.9 V, cycle 2 the sample of
* a 0.5 V differential input, cycles 3 to 5 the on-resistance, and cycle 6 the
* top switch with 200 uA drawn from TOPP.
VINP     inp_src  0   pwl(0 0.9  149n 0.9  150n 1.15  229n 1.15  230n 0.45
+                         263n 0.45  271n 0.85  272n 0.85  273n 0.70  343n 0.70
+                         351n 1.10  352n 1.10  353n 0.95  423n 0.95
+                         431n 1.35  432n 1.35  433n 0.90)
VINN     inn_src  0   pwl(0 0.9  149n 0.9  150n 0.65  229n 0.65  230n 0.9)
RINP     inp_src  inp 50
RINN     inn_src  inn 50

ITOP     topp     0   pwl(0 0  500n 0  501n 200u  527n 200u  528n 0)

XLOAD    vdd 0 clk 0 inp inn topp topn adc_load

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

.control
set num_threads=1
option reltol=1e-4
save v(inp) v(inn) v(inp_src) v(inn_src) v(topp) v(topn) v(vdd) v(clk) i(vsup) i(vinp) i(vinn)
+ v(xload.botp) v(xload.topg) v(xload.xswp.g) v(xload.rst)
tran 100p 540n

* on-resistance at the middle of each ramp
* A ramp of 50 mV/ns through the level drives a steady 100 uA into the plate.
let drop = v(inp) - v(xload.botp)
let isw = (v(inp_src) - v(inp)) / 50
meas tran drop650  find drop at=267n
meas tran isw650   find isw  at=267n
meas tran drop900  find drop at=347n
meas tran isw900   find isw  at=347n
meas tran drop1150 find drop at=427n
meas tran isw1150  find isw  at=427n
let r650  = drop650 / isw650
let r900  = drop900 / isw900
let r1150 = drop1150 / isw1150

* top switch against its 200 uA load
let droptop = v(vdd) - v(topp)
meas tran vtop find droptop at=525n
let rtop = vtop / 200u

* charge of one track phase at 0.9 V
meas tran qp integ i(vinp) from=90n to=130n
meas tran qn integ i(vinn) from=90n to=130n
let qtrack = -0.5 * (qp + qn) * 1e12

* sample against the static differential input
let vsample = -(v(topp) - v(topn))
let vinput = v(inp) - v(inn)
meas tran vheld find vsample at=215.05n
meas tran vin   find vinput  at=209.9n
let gain = vheld / vin

* phase edges after CLK falls at 130.05 ns, and rises at 90.05 ns
let supply = v(vdd)
let topgate = v(xload.topg) / supply
let boostgate = v(xload.xswp.g) / supply
let reset = v(xload.rst) / supply
meas tran edge_top_open    when topgate=0.5   rise=1 td=125n
meas tran edge_bottom_open when boostgate=0.5 fall=1 td=125n
meas tran edge_reset_on    when reset=0.5     rise=1 td=125n
meas tran edge_top_reset   when topgate=0.5   fall=1 td=125n
meas tran edge_reset_off   when reset=0.5     fall=1 td=85n
meas tran edge_bottom_on   when boostgate=0.5 rise=1 td=85n
meas tran vbottom_read find v(xload.botp) at=135.05n
let t_top_open    = (edge_top_open - 130.05n) * 1e9
let t_bottom_open = (edge_bottom_open - 130.05n) * 1e9
let t_reset_on    = (edge_reset_on - 130.05n) * 1e9
let t_top_reset   = (edge_top_reset - 130.05n) * 1e9
let t_reset_off   = (edge_reset_off - 90.05n) * 1e9
let t_bottom_on   = (edge_bottom_on - 90.05n) * 1e9
let v_bottom_read = abs(vbottom_read) * 1e6

* average supply current over one clock period
* The top plates draw charge from VDD at reset and return it at track start,
* so this is the phase logic and the bootstrap recharge.
meas tran isup avg i(vsup) from=90n to=170n
let ilogic = -isup * 1e6

echo "r_sw_650_ohm = $&r650"
echo "r_sw_900_ohm = $&r900"
echo "r_sw_1150_ohm = $&r1150"
echo "r_top_ohm = $&rtop"
echo "q_track_pc = $&qtrack"
echo "sample_gain = $&gain"
echo "i_logic_ua = $&ilogic"
echo "t_top_open_ns = $&t_top_open"
echo "t_bottom_open_ns = $&t_bottom_open"
echo "t_reset_on_ns = $&t_reset_on"
echo "t_top_reset_ns = $&t_top_reset"
echo "t_reset_off_ns = $&t_reset_off"
echo "t_bottom_on_ns = $&t_bottom_on"
echo "v_bottom_read_uv = $&v_bottom_read"
.endc

.end
