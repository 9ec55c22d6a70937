# ---------------------------------------------------------------------------
# timing.tcl  --  final timing of the routed sequencer at one corner
# ---------------------------------------------------------------------------

foreach name {FLOW_ODB FLOW_SDC FLOW_LIB FLOW_RC_RULES FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "timing: $name is not set"
        exit 1
    }
}

# ---------------------------------------------------------------------------
# Design and constraints
# ---------------------------------------------------------------------------

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------------------
# Parasitics
# ---------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef  $::env(FLOW_SPEF)

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance} -digits 4
report_check_types -violators -max_slew -max_capacitance -max_fanout
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
