# cells are added here, and only here
CELLS    := bx_inv_x1 bx_tie_x1 bx_tap bx_c2_x1
CORNERS  := typ_1p20V_25C slow_1p08V_125C
LIBRARY  := bx336

BUILD    := build
TEMPLATE := template/$(LIBRARY).toml
SIGNOFF_CFG := signoff/$(LIBRARY).toml

# Kit and tools. PDK is set for the kit's .spiceinit (the machine's default names another kit).
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK
KIT_RULES := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
# kit check, while the Makefile is read: nothing is built or written without the kit
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(KIT_RULES)),)
$(error kit $(PDK) not found under PDK_ROOT=$(PDK_ROOT): no $(KIT_RULES))
endif
endif

ORTOOLS_ROOT ?= /opt/or-tools
NPROC    ?= $(shell nproc)
SIGNOFF  ?= signoff
# `make test SIGNOFF_TASKSET=0,1` times signoff on two cores.
SIGNOFF_TASKSET ?=
SIGNOFF_RUN = $(if $(SIGNOFF_TASKSET),taskset -c $(SIGNOFF_TASKSET) )$(SIGNOFF)

# Python: the venv that .ci/run makes, else the python3 on PATH.
VENV     := $(BUILD)/venv
PYTHON   ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)

# Generator (gen/, CMake). `make GEN_PREBUILT=1 ...` draws with the bxgen already built and never
# runs CMake, for faults that patch only a cell netlist.
GEN_BUILD := $(BUILD)/gen-build
BXGEN     := $(GEN_BUILD)/bxgen
CMAKE_FLAGS ?= -DCMAKE_BUILD_TYPE=Release -DCMAKE_PREFIX_PATH=$(ORTOOLS_ROOT)
# Deterministic solver time that the cells and every fault rebuild may spend together.
GEN_BUDGET_DTIME := 100

# Cells drawn from a template primitive rather than from transistors.
BXGEN_ARGS_bx_tap := --primitive tap

# Per-cell outputs.
GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF       := $(CELLS:%=$(BUILD)/lef/%.lef)
REPORTS   := $(CELLS:%=$(BUILD)/gen/%.json)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
CDL       := $(BUILD)/cdl/$(LIBRARY).cdl

# char/char.mk (optional) adds its outputs (Liberty per corner, Verilog) to CHAR_TARGETS
# and its own tests to CHAR_TESTS. It may use CELLS, CORNERS, LIBRARY, BUILD, PYTHON, EXTRACTED.
CHAR_TARGETS :=
CHAR_TESTS   :=
ifneq ($(wildcard char/char.mk),)
include char/char.mk
endif

.DEFAULT_GOAL := all
.PHONY: all gen cells gen-budget gen-elastic extract cdl views datasheets check-gates check-switch test clean FORCE
.DELETE_ON_ERROR:

all: cells extract $(CHAR_TARGETS) cdl

# generator
ifeq ($(GEN_PREBUILT),1)
$(BXGEN):
	@echo "GEN_PREBUILT=1: no generator at $@ to draw with; build it first (make gen)" >&2; exit 1
else
# CMake decides what to rebuild; cells are remade only when bxgen itself changed.
$(GEN_BUILD)/CMakeCache.txt: gen/CMakeLists.txt
	cmake -S gen -B $(GEN_BUILD) $(CMAKE_FLAGS)

$(BXGEN): $(GEN_BUILD)/CMakeCache.txt FORCE
	cmake --build $(GEN_BUILD) -j $(NPROC) --target bxgen
endif

gen: $(BXGEN)

# cells: layout, LEF, report (one bxgen run writes all three)
define CELL_RULES
$(BUILD)/gds/$(1).gds $(BUILD)/lef/$(1).lef $(BUILD)/gen/$(1).json &: cells/$(1)/$(1).spice $(TEMPLATE) $(KIT_RULES) $(BXGEN)
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/gen
	$(BXGEN) --kit $(PDK) --template $(TEMPLATE) --cell cells/$(1)/$(1).spice $(BXGEN_ARGS_$(1)) \
	  --gds $(BUILD)/gds/$(1).gds --lef $(BUILD)/lef/$(1).lef --report $(BUILD)/gen/$(1).json

$(BUILD)/extracted/$(1).spice: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).spice $(SIGNOFF_CFG)
	@mkdir -p $(BUILD)/extracted
	$(SIGNOFF) extract --out $(BUILD)/extract-log/$(1) $(SIGNOFF_CFG) $(1)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

SITE_LEF := $(BUILD)/lef/$(LIBRARY)_site.lef
$(SITE_LEF): $(TEMPLATE) $(KIT_RULES) $(BXGEN)
	@mkdir -p $(BUILD)/lef
	$(BXGEN) --kit $(PDK) --template $(TEMPLATE) --site-lef $@

cells: $(GDS) $(LEF) $(REPORTS) $(SITE_LEF)
extract: $(EXTRACTED)

# generator budget: the cells and the fault rebuilds, in deterministic solver time
gen-budget: $(REPORTS)
	$(PYTHON) tools/gen_budget.py --budget $(GEN_BUDGET_DTIME) --signoff $(SIGNOFF_CFG) \
	  --out $(BUILD)/gen/$(LIBRARY)_budget.json $(REPORTS)

# CDL from the cell netlists (the schematic, never the layout)
$(CDL): tools/cdl.py $(foreach c,$(CELLS),cells/$(c)/$(c).spice cells/$(c)/cell.toml)
	@mkdir -p $(dir $@)
	$(PYTHON) tools/cdl.py --out $@ $(foreach c,$(CELLS),cells/$(c)/$(c).spice)

cdl: $(CDL)

# committed views: copied from build/ on purpose, never written by CI
VIEW_DIRS := lef:lef lib:lib verilog:v cdl:cdl
views: all
	@set -e; for pair in $(VIEW_DIRS); do \
	  dir=$${pair%%:*}; ext=$${pair##*:}; \
	  mkdir -p $$dir; rm -f $$dir/*.$$ext; \
	  set -- $(BUILD)/$$dir/*.$$ext; \
	  if [ -e "$$1" ]; then cp "$$@" $$dir/; fi; \
	  n=$$(find $$dir -maxdepth 1 -name "*.$$ext" | wc -l); \
	  echo "views: $$n file(s) $$dir/*.$$ext from $(BUILD)/$$dir/"; \
	done

# datasheets and the area table: committed files, so never part of all or test
# tools/datasheet.py reads Liberty with liberty-parser and draws the layout picture with the klayout
# module, both pinned in requirements.txt.
DATASHEET_DIR := doc/datasheets
# The same function built from kit cells, set beside a cell (CELL=DECK): the deck's bench runs
# at each corner (tools/kit_bench.py, one single-threaded ngspice) into build/benches/DECK/.
COMPOSITES    := bx_c2_x1=benches/c2_kit.sp
COMPOSITE_DECKS := $(foreach p,$(COMPOSITES),$(lastword $(subst =, ,$(p))))
define COMPOSITE_RULES
$(BUILD)/benches/$(basename $(notdir $(1)))/%.json: $(1) tools/kit_bench.py char/bxchar.py
	$(PYTHON) tools/kit_bench.py --deck $(1) --corner $$* --out $$@
endef
$(foreach d,$(COMPOSITE_DECKS),$(eval $(call COMPOSITE_RULES,$(d))))
COMPOSITE_OUT := $(foreach d,$(COMPOSITE_DECKS),$(CORNERS:%=$(BUILD)/benches/$(basename $(notdir $(d)))/%.json))
datasheets: all $(COMPOSITE_OUT)
	$(PYTHON) tools/datasheet.py --build $(BUILD) --corners $(CORNERS) \
	  $(COMPOSITES:%=--composite %) --out-dir $(DATASHEET_DIR) $(CELLS)
	$(PYTHON) tools/datasheet.py --build $(BUILD) --corners $(CORNERS) \
	  $(COMPOSITES:%=--composite %) --area doc/area.md $(CELLS)

# Elastic runs of one cell's router levels, to see which clause families hold a level that fails:
# make gen-elastic CELL=bx_ecdl_carry_x1 [ELASTIC_ARGS="--placement REPORT.json"]. Never in CI.
gen-elastic: $(BXGEN)
	@test -n "$(CELL)" || { echo "gen-elastic: name a cell with CELL=..." >&2; exit 1; }
	@mkdir -p $(BUILD)/elastic
	$(BXGEN) --kit $(PDK) --template $(TEMPLATE) --cell cells/$(CELL)/$(CELL).spice $(BXGEN_ARGS_$(CELL)) --elastic \
	  --gds $(BUILD)/elastic/$(CELL).gds --lef $(BUILD)/elastic/$(CELL).lef --report $(BUILD)/elastic/$(CELL).json \
	  --failure-report $(BUILD)/elastic/$(CELL).failed.json $(ELASTIC_ARGS)

# own layout checks: rectangular gates, KLayout Python on every cell's GDS
KLAYOUT ?= klayout
check-gates: $(GDS)
	$(KLAYOUT) -b -r tools/check_gates.py -rd gds="$(GDS)"

# own ECDL check: switch-level proof over every legal vector
# It proves schematics, so it runs on every cell folder with a legal.txt, drawn yet or not;
# their cell.toml and legal.txt sit beside the netlist.
ECDL_CELLS := $(patsubst cells/%/legal.txt,%,$(wildcard cells/*/legal.txt))
check-switch: tools/switch_level.py $(foreach c,$(ECDL_CELLS),cells/$(c)/$(c).spice cells/$(c)/legal.txt cells/$(c)/cell.toml)
	@test -n "$(strip $(ECDL_CELLS))" || { echo "check-switch: no ECDL cell (one with legal.txt) under cells/"; exit 1; }
	$(PYTHON) tools/switch_level.py $(foreach c,$(ECDL_CELLS),cells/$(c)/$(c).spice)

# tests and sign-off
test: all check-gates check-switch gen-budget $(CHAR_TESTS)
	cmake --build $(GEN_BUILD) -j $(NPROC)
	ctest --test-dir $(GEN_BUILD) --output-on-failure -j $(NPROC)
	$(PYTHON) -m pytest -q tests/
	$(SIGNOFF_RUN) run $(SIGNOFF_CFG)

clean:
	rm -rf $(GEN_BUILD) $(BUILD)/gds $(BUILD)/lef $(BUILD)/gen $(BUILD)/extracted \
	  $(BUILD)/extract-log $(BUILD)/lib $(BUILD)/verilog $(BUILD)/cdl $(BUILD)/signoff

FORCE:
