# ============================================================================
# settings.mk    Flow settings shared by mult8 and its reference
# ============================================================================

SETTINGS_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM  = ihp-sg13g2
export SDC_FILE  = $(SETTINGS_DIR)/mult8.sdc
export MULT8_SDC = $(SETTINGS_DIR)/mult8.sdc
export ABC_CLOCK_PERIOD_IN_PS = 8000

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# Plain fill only, since decap cells break M1.b beside some cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Port budgets follow the built tree, so the SDC is read again before repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SETTINGS_DIR)/after_tree.tcl

# The Liberty fan-out limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
