* ---------------------------------------------------------------------------
* sequencer.inc  --  self-test sequencer in d_cosim with bridges
* ---------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt sequencer VDD VSS CLK RST_N TEST ABOVE BELOW PD CLAMP BUSY DONE PASS
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5

* Input bridges
Ainputs [CLK RST_N TEST ABOVE BELOW PD]
+ [clock_d reset_d test_d above_d below_d power_down_d] sequencer_adc
.model sequencer_adc adc_bridge
+ in_low     = {0.5*vdd}
+ in_high    = {0.5*vdd}
+ rise_delay = 20p
+ fall_delay = 20p

* Sequencer logic
* Vectors are MSB first, in the bit order of the wrapper's digital_in and
* digital_out. The library is built by make rtl before any run.
Alogic [clock_d reset_d test_d above_d below_d power_down_d]
+ [clamp_d busy_d done_d pass_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ sequencer_logic
.model sequencer_logic d_cosim
+ simulation = "$ROOT/build/rtl/selftest.so"
+ delay      = 300p

* Output bridges
Aoutputs [clamp_d busy_d done_d pass_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [clamp_logic BUSY DONE PASS COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0] sequencer_dac
.model sequencer_dac dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {0.5*vdd}
+ input_load = 1f
+ t_rise     = 100p
+ t_fall     = 100p

* Clamp driver
* The bridge is an ideal source, so CLAMP leaves through a kit buffer to
* give the clamp gates a real edge and drive strength.
Rclamp clamp_logic clamp_input 200
Xdriver clamp_input VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_4
Cclamp_input clamp_input VSS 2f    $ wire estimate

.ends sequencer
