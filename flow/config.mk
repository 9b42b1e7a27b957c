# ==============================================================================
# config.mk  -  ORFS settings of the gain register
# ==============================================================================
export DESIGN_NAME     = gain_ctrl
export DESIGN_NICKNAME = gain_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gain_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/gain_ctrl.sdc
export GAIN_CTRL_SDC = $(SDC_FILE)

# corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 25 25 95 95
export PLACE_DENSITY = 0.35
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl

# clock tree
# The register's own repair after the tree runs in post_cts.tcl, with the SDC read again.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# routing and fill
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
