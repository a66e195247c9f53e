# ----------------------------------------------------------------------------
# config.mk  ORFS settings for the PLL controller
# ----------------------------------------------------------------------------
export DESIGN_NAME     = pll_controller
export DESIGN_NICKNAME = pll_controller
export PLATFORM        = ihp-sg13g2

# ---- sources ---------------------------------------------------------------
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period from the SDC by pattern, which misses a
# period held in a variable.
export ABC_CLOCK_PERIOD_IN_PS = 6504

# ---- corners ---------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan and placement -----------------------------------------------
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# One site of padding each side leaves the router room for pin access.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- clock tree ------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree too, so leaves are clustered by
# eight and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export CONTROLLER_SDC         = $(SDC_FILE)

# ---- repair ----------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# ---- routing ---------------------------------------------------------------
# The platform's tracks miss the cells' grid, so they are laid again on the
# cell pitches (0.48 um across, 0.42 um up), and global routing keeps 30 % of
# each layer in reserve.
export MAKE_TRACKS          = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL        = $(PROJECT_ROOT)/flow/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill_before_route.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---- run -------------------------------------------------------------------
export NUM_CORES = 2
export OR_SEED   = 1
