# ============================================================================
# config.mk    ORFS configuration of the mult8 block
# ============================================================================

BLOCK_DIR   := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME     = mult8
export DESIGN_NICKNAME = mult8
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(BLOCK_DIR)/mult8.v
export SDC_FILE        = $(BLOCK_DIR)/mult8.sdc
export MULT8_SDC       = $(BLOCK_DIR)/mult8.sdc

# The array is instantiated cell by cell, so ABC maps nothing of its own
export ABC_CLOCK_PERIOD_IN_PS = 8000

# ----------------------------------------------------------------------------
# Library views
# ----------------------------------------------------------------------------

# The platform reads only the per-corner lists, never ADDITIONAL_LIBS
export ADDITIONAL_LEFS      = $(sort $(wildcard $(PROJECT_DIR)/lef/vc_*.lef))
export ADDITIONAL_GDS       = $(sort $(wildcard $(PROJECT_DIR)/build/gds/vc_*.gds))
export ADDITIONAL_TYP_LIBS  = $(PROJECT_DIR)/lib/vela_carry_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/lib/vela_carry_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT_DIR)/lib/vela_carry_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.60

# Plain fill only, since decap cells break M1.b beside some cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Adder instances are kept as drawn from the first repair on
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep_adders.tcl

# Port budgets follow the built tree, so the SDC is read again before repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BLOCK_DIR)/after_tree.tcl

# The Liberty fan-out limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
