# ============================================================================
# Makefile    Build and sign off the vela_carry library
# ============================================================================

SHELL     := /bin/bash
PYTHON    ?= python3
VENV      := build/venv
VPY       := $(VENV)/bin/python
STAMP     := $(VENV)/.installed
CELLS     := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/vela_carry.toml | tr -d '",')
CORNERS   := $(shell sed -n '/^\[\[corner\]\]/,/^name/ s/^name *= *"\(.*\)"/\1/p' spec/vela_carry.toml)
WORKERS   ?= $(shell nproc)

export PDK        := ihp-sg13g2
export TMPDIR     := /tmp
export PYTHONPATH := $(CURDIR)/src

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must hold the ihp-sg13g2 kit)
endif

GDS       := $(CELLS:%=build/gds/%.gds)
CDL       := $(CELLS:%=build/cdl/%.cdl)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB       := $(CORNERS:%=build/lib/vela_carry_%.lib)
VERILOG   := $(CELLS:%=build/verilog/%.v)
BENCHES   := $(CELLS:%=build/benches/yield_%.sp)
TYPICAL   := build/lib/vela_carry_$(firstword $(CORNERS)).lib
EDGE      := signoff/input_edge.toml
KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1
REFERENCE := build/reference/kit_reference_typ_1p20V_25C.lib build/reference/kit_reference_slow_1p08V_125C.lib

MULT8         := block/mult8
MULT8_RTL     := $(MULT8)/mult8.v
MULT8_WORK    := build/mult8
MULT8_RESULTS := $(MULT8_WORK)/results/ihp-sg13g2/mult8/base
MULT8_FINAL   := $(MULT8_RESULTS)/6_final.odb
KIT_BLOCK     := block/mult8-kit
KIT_WORK      := build/mult8-kit
KIT_FINAL     := $(KIT_WORK)/results/ihp-sg13g2/mult8-kit/base/6_final.odb

MULT8_PATH_CELLS    := vc_ha_x1 vc_fa_mirror_x1 vc_fa_mirror_ts vc_maj3_x1
MULT8_PATH_KIT      := sg13g2_buf_4 sg13g2_buf_1 sg13g2_and2_1 sg13g2_dfrbpq_1
MULT8_PATH_NETLISTS := $(MULT8_PATH_CELLS:%=build/extracted/%.spice) $(MULT8_PATH_KIT:%=build/kit/extracted/%.spice)

.PHONY: all gds views check test signoff reference-check area access compare path edge dense mult8 block-check clean
.DELETE_ON_ERROR:

all: $(GDS) $(CDL) $(LEF) area access $(LIB) $(VERILOG) $(BENCHES) $(REFERENCE) compare path mult8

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
	$(VPY) -m vela_carry.views.netlist $* $@

build/gds/%.gds: layout/%.py $(wildcard src/vela_carry/layout/*.py) src/vela_carry/kit.py spec/vela_carry.toml $(STAMP)
	@mkdir -p $(@D)
	$(VPY) layout/$*.py $@

build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl src/vela_carry/views/lef.py src/vela_carry/kit.py
	@mkdir -p $(@D)
	$(VPY) -m vela_carry.views.lef $* build/gds/$*.gds build/cdl/$*.cdl $@

# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl
	signoff extract signoff/vela_carry.toml $*

build/kit/extracted/%.spice:
	signoff extract signoff/vela_carry.toml $* --to build/kit/extracted --out build/kit/extract_log/$*

# The stored edge is remade only on demand, since its run is the one that the
# Liberty and the sign-off configurations name
edge: build/kit/extracted/sg13g2_buf_1.spice
	$(VPY) -m vela_carry.models.buffer_edge --workers 2

CHARACTERISER := src/vela_carry/models/characterise.py src/vela_carry/models/edge.py \
                 src/vela_carry/ngspice.py src/vela_carry/logic.py src/vela_carry/functions.py \
                 src/vela_carry/templates/liberty.lib.j2 spec/vela_carry.toml $(EDGE)

# One run writes every corner, so that its workers share the cores
$(LIB) &: $(EXTRACTED) $(LEF) $(CHARACTERISER)
	$(VPY) -m vela_carry.models.characterise --workers $(WORKERS) --out build/lib $(CELLS)

# Kit cells characterised by the same code, for signoff's reference check
build/reference/kit_reference_%.lib: $(KIT_CELLS:%=build/kit/extracted/%.spice) $(CHARACTERISER)
	$(VPY) -m vela_carry.models.characterise --workers $(WORKERS) --out build/reference \
	    --library kit_reference --extracted build/kit/extracted --corner $* $(KIT_CELLS)

$(VERILOG) &: $(TYPICAL) src/vela_carry/models/verilog.py src/vela_carry/liberty.py
	$(VPY) -m vela_carry.models.verilog $(TYPICAL) $(CELLS) --out build/verilog

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

build/benches/yield_%.sp: build/cdl/%.cdl src/vela_carry/studies/yield_bench.py src/vela_carry/studies/sequence.py \
                          src/vela_carry/templates/yield.sp.j2 src/vela_carry/models/characterise.py \
                          src/vela_carry/models/edge.py src/vela_carry/functions.py src/vela_carry/liberty.py \
                          src/vela_carry/logic.py src/vela_carry/views/cdl.py src/vela_carry/spec.py \
                          src/vela_carry/kit.py spec/vela_carry.toml $(STAMP)
	$(VPY) -m vela_carry.studies.yield_bench $* --out build/benches

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

build/mult8/rtl/mult8.v: $(MULT8)/map.toml src/vela_carry/block/mult8.py src/vela_carry/templates/mult8.v.j2 \
                         src/vela_carry/functions.py signoff/vela_carry.toml $(STAMP)
	$(VPY) -m vela_carry.block.mult8 --out $@

# The flow reads the committed LEF and Liberty, which [[rebuilt]] holds equal
# to the built ones, and the built GDS. PDK and PYTHONPATH are the project's,
# not the flow's.
$(MULT8_FINAL): $(MULT8_RTL) $(wildcard $(MULT8)/*.mk $(MULT8)/*.sdc $(MULT8)/*.tcl) \
                $(wildcard lef/*.lef lib/*.lib) $(GDS)
	rm -rf $(MULT8_WORK)/logs $(MULT8_WORK)/objects $(MULT8_WORK)/reports $(MULT8_WORK)/results
	@mkdir -p $(MULT8_WORK)
	time env -u PDK -u PYTHONPATH $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	    DESIGN_CONFIG=$(CURDIR)/$(MULT8)/config.mk WORK_HOME=$(CURDIR)/$(MULT8_WORK) \
	    > $(MULT8_WORK)/flow.log 2>&1 || { tail -40 $(MULT8_WORK)/flow.log; exit 1; }

# The reference block of sg13g2_stdcell alone, with the same SDC and settings
$(KIT_FINAL): $(KIT_BLOCK)/mult8.v $(KIT_BLOCK)/config.mk $(wildcard $(MULT8)/*.sdc $(MULT8)/settings.mk $(MULT8)/after_tree.tcl)
	rm -rf $(KIT_WORK)/logs $(KIT_WORK)/objects $(KIT_WORK)/reports $(KIT_WORK)/results
	@mkdir -p $(KIT_WORK)
	time env -u PDK -u PYTHONPATH $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	    DESIGN_CONFIG=$(CURDIR)/$(KIT_BLOCK)/config.mk WORK_HOME=$(CURDIR)/$(KIT_WORK) \
	    > $(KIT_WORK)/flow.log 2>&1 || { tail -40 $(KIT_WORK)/flow.log; exit 1; }

mult8: $(MULT8_FINAL) $(KIT_FINAL) build/mult8/rtl/mult8.v

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

area: $(LEF)
	$(VPY) -m vela_carry.views.area $(CELLS)

access: $(LEF)
	$(VPY) -m vela_carry.views.pin_access $(CELLS)

# Runs after area, since both map the kit equivalents into one folder
compare: $(TYPICAL) area
	$(VPY) -m vela_carry.models.compare

# The longest path of mult8 in ngspice beside OpenSTA. A gap past the limit is
# printed as a miss and does not stop the build.
path: $(MULT8_PATH_NETLISTS) $(STAMP)
	time $(VPY) -m vela_carry.studies.mult8_path

gds: $(GDS)

views: $(CDL) $(LEF) $(LIB) $(VERILOG) $(BENCHES) build/mult8/rtl/mult8.v
	cp $(CDL) cdl/
	cp $(LEF) lef/
	mkdir -p lib verilog benches
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp $(BENCHES) benches/
	cp build/mult8/rtl/mult8.v $(MULT8_RTL)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check: test signoff block-check reference-check

test: $(GDS) $(CDL) $(LEF) $(LIB) $(VERILOG) $(BENCHES) $(REFERENCE) build/kit/extracted/sg13g2_buf_1.spice \
      $(MULT8_PATH_NETLISTS) $(MULT8_FINAL)
	time $(VPY) -m pytest --durations=5

signoff: $(GDS) $(CDL) $(LEF) $(LIB) $(VERILOG) $(BENCHES) $(MULT8_FINAL)
	time signoff run signoff/vela_carry.toml

block-check: $(MULT8_FINAL) $(KIT_FINAL) build/mult8/rtl/mult8.v $(CDL) $(VERILOG)
	time signoff run signoff/mult8.toml
	time signoff run signoff/mult8.toml -D block=mult8-kit

reference-check: $(REFERENCE)
	time signoff run signoff/kit_reference.toml

# Routes the dense block at every Metal2 phase, one OpenROAD run for each
dense: $(LEF)
	time $(VPY) -m vela_carry.block.route --lef-dir build/lef --out build/dense

clean:
	rm -rf build
