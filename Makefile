# multivolt-hardlib

PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG := signoff/hardlib.toml
CELLS := mvh_dfrbp_dice_x1 mvh_inv_x1 mvh_lsefls_x1 mvh_tap
CELL ?= $(CELLS)
# Cells with Liberty and Verilog models. The flip-flop is drawn and placed, and its characterisation comes next.
MODELLED := mvh_inv_x1 mvh_lsefls_x1 mvh_tap
CORNERS := tt ss
CORNER ?= $(CORNERS)
LIBRARY := mvh
VERILOG_CORNER := tt
STAGE := scripts/stage
SITE := mvh_site

LAYOUT_SOURCES := $(wildcard hardlib/*.py hardlib/layout/*.py) hardlib/qa/__init__.py hardlib/qa/netlist.py tech/template.toml tech/rules.toml tech/layers.toml
LEF_SOURCES := hardlib/views/lef.py tech/template.toml tech/layers.toml
CHAR_SOURCES := $(wildcard hardlib/char/*.py) tech/characterisation.toml cells/library.toml signoff/hardlib.limits.toml
LIBERTY_SOURCES := hardlib/views/liberty.py $(wildcard hardlib/views/templates/*.j2) tech/characterisation.toml cells/library.toml $(MODELLED:%=cells/%.spice)
VERILOG_SOURCES := hardlib/views/verilog.py $(wildcard hardlib/views/templates/*.j2) cells/library.toml

BENCHES := stress vddl_sweep input_kick static
BENCH ?= $(BENCHES)

# Refuse unknown cells, corners and benches before any rule runs
refuse_unknown = $(if $(strip $($(1))),$(if $(filter-out $(2),$($(1))),$(error $(1)=$($(1)) names \
    $(filter-out $(2),$($(1))), which the library does not have. The $(3) are $(2))),$(error $(1) is empty. \
    The $(3) are $(2)))
$(call refuse_unknown,CELL,$(CELLS),cells)
$(call refuse_unknown,CORNER,$(CORNERS),corners)
$(call refuse_unknown,BENCH,$(BENCHES),benches)

BLOCK := housekeeping
BLOCK_DIR := build/block
BLOCK_SOURCES := block/$(BLOCK).v block/$(BLOCK).sdc $(wildcard block/platform/*.tcl) block/flow/common.tcl
OPENROAD ?= openroad
THREADS ?= $(shell nproc)

.PHONY: all nothing gds lef extract cell char lib verilog views benches block block-check precheck study dice-sanity dice-area test signoff check layers clean
.DELETE_ON_ERROR:
.SECONDARY:

all: gds lef extract char lib verilog

# Stand in for an empty target list, such as the models of a cell that has none yet
nothing:
	@:

# Install the Python packages for this interpreter, again when requirements.txt changes
REQUIREMENTS := build/requirements.stamp
ifneq ($(shell cat $(REQUIREMENTS) 2>/dev/null),$(PYTHON))
.PHONY: $(REQUIREMENTS)
endif
$(REQUIREMENTS): requirements.txt
	@$(STAGE) packages $(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p $(@D)
	@echo '$(PYTHON)' > $@

# Draw layouts
gds: | $(REQUIREMENTS)
	@$(STAGE) gds $(MAKE) --no-print-directory $(CELL:%=build/gds/%.gds)

build/gds/%.gds: $(LAYOUT_SOURCES) cells/%.spice | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.layout.cells --out build/gds $*

# Write abstracts
lef: gds
	@$(STAGE) lef $(MAKE) --no-print-directory build/lef/$(SITE).lef $(CELL:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds cells/%.spice $(LEF_SOURCES) | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.views.lef --out build/lef $*

build/lef/$(SITE).lef: $(LEF_SOURCES) | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.views.lef --out build/lef --site

# Extract the netlists that characterisation reads
extract: gds
	@$(STAGE) extract $(MAKE) --no-print-directory $(CELL:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract $(CONFIG) $*

# Remake one cell's layout, abstract and extraction, as a planted fault's build does
cell:
	@$(MAKE) --no-print-directory gds lef extract CELL="$(CELL)"

# Characterise each cell at each corner
char: extract
	@$(STAGE) char $(MAKE) --no-print-directory nothing $(foreach corner,$(CORNER),$(patsubst %,build/char/$(corner)/%.json,$(filter $(MODELLED),$(CELL))))

build/char/%.limits.json: build/extracted/%.spice $(CHAR_SOURCES) | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.char limits $*

# The library figures of a corner depend on every cell, so library.json is rewritten only when it changes.
define CORNER_RULES
build/char/$(1)/%.pins.json: build/extracted/%.spice $(CHAR_SOURCES) | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.char pins --corner $(1) $$*

build/char/$(1)/library.stamp: $(MODELLED:%=build/char/$(1)/%.pins.json) $(MODELLED:%=build/extracted/%.spice) | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.char library --corner $(1)
	touch $$@

build/char/$(1)/library.json: build/char/$(1)/library.stamp ;

build/char/$(1)/%.json: build/char/$(1)/library.json build/char/%.limits.json build/extracted/%.spice | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.char tables --corner $(1) $$*

build/lib/$(LIBRARY)_$(1).lib: $(MODELLED:%=build/char/$(1)/%.json) $(MODELLED:%=build/lef/%.lef) $(LIBERTY_SOURCES) | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.views.liberty --corner $(1) --char build/char --lef build/lef --out build/lib
endef
$(foreach corner,$(CORNERS),$(eval $(call CORNER_RULES,$(corner))))

# Write Liberty for each corner
lib: char lef
	@$(STAGE) lib $(MAKE) --no-print-directory $(CORNERS:%=build/lib/$(LIBRARY)_%.lib)

# Write Verilog models with delays from the typical Liberty
verilog: lib
	@$(STAGE) verilog $(MAKE) --no-print-directory nothing $(patsubst %,build/verilog/%.v,$(filter $(MODELLED),$(CELL)))

build/verilog/%.v: build/lib/$(LIBRARY)_$(VERILOG_CORNER).lib $(VERILOG_SOURCES) | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.views.verilog --lib $< --out build/verilog $*

# Copy built views over the committed ones
views: lef lib verilog
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Run the specification's benches outside signoff, on the extracted netlists and the built Liberty
benches: all | $(REQUIREMENTS)
	@$(STAGE) benches sh -c 'for corner in $(CORNER); do for bench in $(BENCH); do \
	    $(PYTHON) -m hardlib.qa.$$bench --corner $$corner --out build/qa || exit 1; done; done'

# Place and route the housekeeping block, then merge the cells into its GDS
block: gds lef lib
	@$(STAGE) block $(MAKE) --no-print-directory $(BLOCK_DIR)/block.gds $(BLOCK_DIR)/block.png

# Check that the routed block keeps the netlist and the Liberty load and slew limits
block-check: block | $(REQUIREMENTS)
	@$(STAGE) kept $(PYTHON) -m hardlib.block.netlist --verilog block/$(BLOCK).v --top $(BLOCK) --odb $(BLOCK_DIR)/5_final.odb
	@$(STAGE) limits $(MAKE) --no-print-directory $(CORNERS:%=block-limits-%)

block-limits-%: | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.block.limits --corner $* --lib build/lib/$(LIBRARY)_$*.lib --verilog $(BLOCK_DIR)/5_final.v \
	    --spef $(BLOCK_DIR)/5_final.$*.spef --sdc block/$(BLOCK).sdc --top $(BLOCK)

# Run the kit's precheck on the merged GDS
precheck: block | $(REQUIREMENTS)
	@$(STAGE) precheck $(PYTHON) -m hardlib.block.precheck --gds $(BLOCK_DIR)/block.gds --top $(BLOCK) \
	    --work $(BLOCK_DIR)/precheck --report $(BLOCK_DIR)/precheck.md

$(BLOCK_DIR)/block.gds: $(BLOCK_DIR)/5_final.odb block/flow/gds.py $(CELLS:%=build/gds/%.gds) | $(REQUIREMENTS)
	$(PYTHON) block/flow/gds.py --def $(BLOCK_DIR)/5_final.def --top $(BLOCK) --lef build/lef/$(SITE).lef \
	    $(CELLS:%=build/lef/%.lef) --gds build/gds --flow-out $(BLOCK_DIR)/5_final.gds --out $@

$(BLOCK_DIR)/block.png: $(BLOCK_DIR)/block.gds block/flow/picture.py | $(REQUIREMENTS)
	$(PYTHON) block/flow/picture.py --gds $< --out $@

$(BLOCK_DIR)/rows.tcl: block/rows.toml block/$(BLOCK).v tech/template.toml hardlib/block/rows.py $(CELLS:%=build/lef/%.lef) | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.block.rows --rows $< --verilog block/$(BLOCK).v --top $(BLOCK) --lef build/lef --out $@

# Each step reads the database of the step before it and writes its own.
$(BLOCK_DIR)/1_floorplan.odb: $(BLOCK_DIR)/rows.tcl
$(BLOCK_DIR)/2_place.odb: $(BLOCK_DIR)/1_floorplan.odb
$(BLOCK_DIR)/3_pdn.odb: $(BLOCK_DIR)/2_place.odb
$(BLOCK_DIR)/4_route.odb: $(BLOCK_DIR)/3_pdn.odb
$(BLOCK_DIR)/5_final.odb: $(BLOCK_DIR)/4_route.odb

$(BLOCK_DIR)/%.odb: block/flow/%.tcl $(BLOCK_SOURCES) $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef build/lib/$(LIBRARY)_tt.lib
	BLOCK_OUT=$(BLOCK_DIR) BLOCK_ROWS=$(BLOCK_DIR)/rows.tcl BLOCK_CELLS="$(CELLS)" \
	BLOCK_VERILOG=block/$(BLOCK).v BLOCK_SDC=block/$(BLOCK).sdc BLOCK_TOP=$(BLOCK) BLOCK_THREADS=$(THREADS) \
	LEF_DIR=build/lef LIB_DIR=build/lib BLOCK_LIB=$(LIBRARY)_tt.lib \
	$(OPENROAD) -no_init -no_splash -exit $< > $(BLOCK_DIR)/$*.log 2>&1 || { tail -n 40 $(BLOCK_DIR)/$*.log; exit 1; }
	@grep -E '^(floorplan|route|flow):' $(BLOCK_DIR)/$*.log || true

# Run the EF-LS sizing study on the schematic and rewrite its report
study: | $(REQUIREMENTS)
	@$(STAGE) study $(PYTHON) -m hardlib.study.sizing_efls --out build/study/efls --report doc/study_efls.md

# Check the DICE flip-flop's schematic and strike it at tt and ss, and rewrite its report
dice-sanity: | $(REQUIREMENTS)
	@$(STAGE) dice-sanity $(PYTHON) -m hardlib.study.dice_sanity --out build/study/dice --report doc/dice_sanity.md

# Estimate the DICE flip-flop's area from its schematic, and rewrite its report
dice-area: | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.study.dice_area --cell mvh_dfrbp_dice_x1 --report doc/dice_area.md

# Regenerate the layer table from the kit
layers: | $(REQUIREMENTS)
	$(PYTHON) -m hardlib.tech --out tech/layers.toml

test: | $(REQUIREMENTS)
	@$(STAGE) test $(PYTHON) -m pytest -v tests

signoff: all
	@$(STAGE) signoff $(SIGNOFF) run $(CONFIG)

check: all block | $(REQUIREMENTS)
	@$(STAGE) test $(PYTHON) -m pytest -v tests
	@$(MAKE) --no-print-directory block-check precheck
	@$(STAGE) signoff $(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
