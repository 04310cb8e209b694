# ============================================================================
# config.mk    ORFS configuration of the mult8 block
# ============================================================================

BLOCK_DIR   := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)

include $(BLOCK_DIR)/settings.mk

export DESIGN_NAME     = mult8
export DESIGN_NICKNAME = mult8
export VERILOG_FILES   = $(BLOCK_DIR)/mult8.v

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
# Adders
# ----------------------------------------------------------------------------

# Adder instances are kept as mapped from the first repair on
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep_adders.tcl
