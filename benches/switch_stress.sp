switch_stress: sampling network over input levels, clock running
* ---------------------------------------------------------------------------
* switch_stress.sp  --  device stress of the sampling switch
* ---------------------------------------------------------------------------

.include $ROOT/benches/adc_load.inc

* ---------------------------------------------------------------------------
* Supply, clock and inputs
* ---------------------------------------------------------------------------

* CLK rises at 20 ns + k * 80 ns. Each input level holds for one whole cycle
* and changes 10 ns after CLK falls, after a first cycle at 0.9 V, once the sample is taken. Side N runs
* through the same levels in reverse. HOLD is raised for the last two cycles,
* with the inputs at VDD and at VSS.
VSUP     vdd      0   {vdd}
VCLK     clk_src  0   pulse(0 {vdd} 20n 100p 100p 39.9n 80n)
RCLK     clk_src  clk 50
VHOLD    hold     0   pwl(0 0  730n 0  731n {vdd})

VINP     inp_src  0   pwl(0 0.9  70n 0.9  71n 0  150n 0  151n 0.4  230n 0.4  231n 0.6  310n 0.6  311n 0.8
+                         390n 0.8  391n 1.0  470n 1.0  471n 1.2  550n 1.2  551n 1.4
+                         630n 1.4  631n {vdd}  790n {vdd}  791n 0)
VINN     inn_src  0   pwl(0 0.9  70n 0.9  71n {vdd}  150n {vdd}  151n 1.4  230n 1.4  231n 1.2  310n 1.2  311n 1.0
+                         390n 1.0  391n 0.8  470n 0.8  471n 0.6  550n 0.6  551n 0.4
+                         630n 0.4  631n 0  790n 0  791n {vdd})
RINP     inp_src  inp 50
RINN     inn_src  inn 50

XLOAD    vdd 0 clk hold inp inn topp topn adc_load

* ---------------------------------------------------------------------------
* Record
* ---------------------------------------------------------------------------

.control
set num_threads=1
option reltol=1e-4
save all
tran 50p 900n
write stress.raw
meas tran top_over_p max v(topp) from=100n to=900n
meas tran top_over_n max v(topn) from=100n to=900n
.endc

.end
