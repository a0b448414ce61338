# Each characterise.py call runs CHAR_JOBS single-threaded ngspice processes: under make -j,
# lower CHAR_JOBS.

BUILD        ?= build
LIBRARY      ?= bx336
CHAR_PY      ?= $(if $(PYTHON),$(PYTHON),python3)
CHAR_JOBS    ?= $(if $(NPROC),$(NPROC),$(shell nproc))
CHAR_CELLS   ?= $(if $(CELLS),$(CELLS),bx_inv_x1 bx_tie_x1 bx_tap)
CHAR_CORNERS ?= $(if $(CORNERS),$(CORNERS),typ_1p20V_25C slow_1p08V_125C)
CHAR_LEF_DIR ?= $(BUILD)/lef
CHAR_SRC     := char/bxchar.py char/characterise.py char/sequential.py

CHAR_JSON    := $(foreach cell,$(CHAR_CELLS),$(foreach c,$(CHAR_CORNERS),$(BUILD)/char/$(cell)/$(c).json))
CHAR_LIBS    := $(foreach c,$(CHAR_CORNERS),$(BUILD)/lib/$(LIBRARY)_$(c).lib)
CHAR_VERILOG := $(foreach cell,$(CHAR_CELLS),$(BUILD)/verilog/$(cell).v)
CHAR_TARGETS += $(CHAR_LIBS) $(CHAR_VERILOG)

define char_corner_rule
$$(BUILD)/char/%/$(1).json: $$(BUILD)/extracted/%.spice cells/%/cell.toml $$(CHAR_SRC)
	$$(CHAR_PY) char/characterise.py $$* --corner $(1) --netlist $$< --out $$@ --jobs $$(CHAR_JOBS)
endef
$(foreach c,$(CHAR_CORNERS),$(eval $(call char_corner_rule,$(c))))

$(BUILD)/lib/$(LIBRARY)_%.lib: $(foreach cell,$(CHAR_CELLS),$(BUILD)/char/$(cell)/%.json $(CHAR_LEF_DIR)/$(cell).lef) char/write_liberty.py char/bxchar.py
	$(CHAR_PY) char/write_liberty.py --corner $* --char-dir $(BUILD)/char --lef-dir $(CHAR_LEF_DIR) \
	  --out $@ $(CHAR_CELLS)

$(BUILD)/verilog/%.v: $(BUILD)/char/%/typ_1p20V_25C.json cells/%/cell.toml char/verilog.py char/bxchar.py
	$(CHAR_PY) char/verilog.py --char-dir $(BUILD)/char --out-dir $(BUILD)/verilog $*

# the JSON files are kept: make would otherwise delete them as intermediates
.SECONDARY: $(CHAR_JSON)

.PHONY: char char-test char-specify
char: $(CHAR_LIBS) $(CHAR_VERILOG)
char-specify: $(CHAR_LIBS) $(CHAR_VERILOG)
	$(CHAR_PY) tools/check_specify.py --lib $(BUILD)/lib/$(LIBRARY)_typ_1p20V_25C.lib $(CHAR_VERILOG)
CHAR_TESTS += char-specify
char-test:
	$(CHAR_PY) -m pytest -q tests/char
