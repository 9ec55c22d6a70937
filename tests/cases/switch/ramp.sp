* ---------------------------------------------------------------------------
* ramp.sp  --  a floating well behind a supply ramp, known junction bias
* ---------------------------------------------------------------------------

.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------

* The well W lags the supply by 0.5 V until the supply passes 0.9 V, and
* by 0.2 V from 1.2 V on. Every pin is driven, so the sizes set no voltage.
.subckt sample_switch VDD W
XMCH     VDD  0    VDD  W    sky130_fd_pr__pfet_01v8 W=1 L=0.15   $ any size
.ends sample_switch

.subckt adc_load VDD W
XSWP     VDD  W    sample_switch
XMTOPP   VDD  0    VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15   $ any size
XMTOPN   VDD  0    VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15   $ any size
.ends adc_load

* ---------------------------------------------------------------------------
* Top level
* ---------------------------------------------------------------------------

VDDL     vddl 0    pwl(0 0  1u 1.8)
VW       w    0    pwl(0 0  0.5u 0.4  0.6u 0.88  1u 1.6)
XLOAD    vddl w    adc_load

.control
set num_threads=1
tran 5n 1u
write stress.raw
.endc

.end
