# ---------------------------------------------------------------------------
# constraint.sdc  --  timing constraints of the self-test sequencer
# ---------------------------------------------------------------------------

current_design selftest

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

set period       80.0
set output_share 0.2

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------

set inputs  [all_inputs]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.010 $outputs

# ---------------------------------------------------------------------------
# Asynchronous inputs
# ---------------------------------------------------------------------------

# RST_N, PD, TEST and the window comparator outputs change at any time and
# reach only synchronisers. RST_N and PD reach the asynchronous clear of the
# clear synchroniser alone. They are timed from their pins with a 5 ns
# bound, and their hold and removal checks are cut.
set async_inputs [get_ports {RST_N PD TEST ABOVE BELOW}]

set_input_delay 0.0 -clock CLK $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

# CLAMP and the results are taken by the analog top and its pins on CLK.
set_output_delay -max [expr {$period * $output_share}] -clock CLK $outputs
set_output_delay -min 0.0 -clock CLK $outputs
