# ----------------------------------------------------------------------------
# config.mk    ORFS configuration of tx_logic on ihp-sg13g2
# ----------------------------------------------------------------------------
TX_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TX_ROOT     := $(abspath $(TX_FLOW_DIR)/..)

# ---- design ------------------------------------------------------------------
export DESIGN_NAME            = tx_logic
export DESIGN_NICKNAME        = tx_logic
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(sort $(wildcard $(TX_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(TX_FLOW_DIR)/tx_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 3200

# ---- corners -----------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan ---------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(TX_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(TX_FLOW_DIR)/fastroute.tcl

# ---- clock tree --------------------------------------------------------------
# The kit's Liberty allows a fanout of 8, which binds the tree's buffers too.
# At a buffer distance of 100 um the ck312 root drove all 16 leaf buffers.
export CTS_CLUSTER_SIZE       = 8
export CTS_CLUSTER_DIAMETER   = 50
export CTS_BUF_DISTANCE       = 50

# SDC_FILE is unset by the time the tree is built, so the post-CTS script
# reads the constraints through TX_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TX_FLOW_DIR)/post_cts.tcl
export TX_SDC                 = $(SDC_FILE)

# ---- repair ------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# ---- finish ------------------------------------------------------------------
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(TX_FLOW_DIR)/corners.tcl
