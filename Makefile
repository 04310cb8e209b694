# ============================================================================
# Makefile    Build and sign off the vela_carry library
# ============================================================================

SHELL     := /bin/bash
PYTHON    ?= python3
VENV      := build/venv
VPY       := $(VENV)/bin/python
STAMP     := $(VENV)/.installed
CELLS     := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/vela_carry.toml | tr -d '",')

export PDK        := ihp-sg13g2
export TMPDIR     := /tmp
export PYTHONPATH := $(CURDIR)/src

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must hold the ihp-sg13g2 kit)
endif

GDS       := $(CELLS:%=build/gds/%.gds)
CDL       := $(CELLS:%=build/cdl/%.cdl)
LEF       := $(CELLS:%=build/lef/%.lef)

.PHONY: all views check test signoff area clean
.DELETE_ON_ERROR:

all: $(GDS) $(CDL) $(LEF) area

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -e .
	touch $@

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

build/cdl/%.cdl: xschem/%.sch xschem/%.sym $(STAMP)
	$(VPY) -m vela_carry.netlist $* $@

build/gds/%.gds: layout/%.py $(wildcard src/vela_carry/layout/*.py) src/vela_carry/kit.py spec/vela_carry.toml $(STAMP)
	@mkdir -p $(@D)
	$(VPY) layout/$*.py $@

build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl src/vela_carry/lef.py src/vela_carry/kit.py
	@mkdir -p $(@D)
	$(VPY) -m vela_carry.lef $* build/gds/$*.gds build/cdl/$*.cdl $@

area: $(LEF)
	$(VPY) -m vela_carry.area $(CELLS)

views: $(CDL) $(LEF)
	cp $(CDL) cdl/
	cp $(LEF) lef/

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check: test signoff

test: $(GDS) $(CDL) $(LEF)
	time $(VPY) -m pytest

signoff: $(GDS) $(CDL) $(LEF)
	time signoff run signoff/vela_carry.toml

clean:
	rm -rf build
