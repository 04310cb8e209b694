# ============================================================================
# config.mk    ORFS configuration of the reference mult8 block
# ============================================================================

BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

include $(BLOCK_DIR)/../mult8/settings.mk

export DESIGN_NAME     = mult8
export DESIGN_NICKNAME = mult8-kit
export VERILOG_FILES   = $(BLOCK_DIR)/mult8.v
