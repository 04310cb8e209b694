# ============================================================================
# config.mk    ORFS configuration of the reference mult8 block
# ============================================================================

BLOCK_DIR   := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ARRAY_DIR   := $(abspath $(BLOCK_DIR)/../mult8)

export DESIGN_NAME     = mult8
export DESIGN_NICKNAME = mult8-kit
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(BLOCK_DIR)/mult8.v
export SDC_FILE        = $(ARRAY_DIR)/mult8.sdc
export MULT8_SDC       = $(ARRAY_DIR)/mult8.sdc
export ABC_CLOCK_PERIOD_IN_PS = 8000

# ----------------------------------------------------------------------------
# Floorplan, placement and repair as for mult8
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ARRAY_DIR)/after_tree.tcl

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
