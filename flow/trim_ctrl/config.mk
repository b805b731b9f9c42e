# ------------------------------------------------------------------------------
# config.mk  stock OpenROAD flow of trim_ctrl on sg13g2_stdcell
# ------------------------------------------------------------------------------
CONFIG_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = trim_ctrl
export DESIGN_NICKNAME    = trim_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(CONFIG_DIR)/trim_ctrl.sv
export SDC_FILE           = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(CONFIG_DIR)/make_tracks.tcl

# The Liberty fanout limit of 8 holds on the clock tree too, so leaf
# clusters stay at 8 sinks and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL      = $(CONFIG_DIR)/fastroute.tcl

# The platform's own list also places decap cells, which are kept out.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES          = 2
