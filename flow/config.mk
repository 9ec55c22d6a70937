# ---------------------------------------------------------------------------
# config.mk  --  OpenROAD flow set-up of the sequencer
# ---------------------------------------------------------------------------

export DESIGN_NAME     = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM        = sky130hd

# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../rtl/selftest.sv)
export SDC_FILE           = $(abspath $(DESIGN_DIR)/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5.52 5.44 74.52 74.80
export PLACE_DENSITY = 0.50

# ---------------------------------------------------------------------------
# Repair and routing
# ---------------------------------------------------------------------------

export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1
