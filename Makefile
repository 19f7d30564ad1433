# multivolt-hardlib

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hardlib.toml
CELLS := mvh_inv_x1 mvh_tap
CELL ?= $(CELLS)
STAGE := scripts/stage
SITE := mvh_site

LAYOUT_SOURCES := $(wildcard hardlib/*.py hardlib/layout/*.py) tech/template.toml tech/rules.toml tech/layers.toml
LEF_SOURCES := hardlib/views/lef.py tech/template.toml tech/layers.toml

.PHONY: all gds lef extract views test signoff check layers clean
.DELETE_ON_ERROR:

all: gds lef extract

# Draw layouts
gds:
	@$(STAGE) gds $(MAKE) --no-print-directory $(CELL:%=build/gds/%.gds)

build/gds/%.gds: $(LAYOUT_SOURCES) cells/%.spice
	$(PYTHON) -m hardlib.layout.cells --out build/gds $*

# Write abstracts
lef: gds
	@$(STAGE) lef $(MAKE) --no-print-directory build/lef/$(SITE).lef $(CELL:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds cells/%.spice $(LEF_SOURCES)
	$(PYTHON) -m hardlib.views.lef --out build/lef $*

build/lef/$(SITE).lef: $(LEF_SOURCES)
	$(PYTHON) -m hardlib.views.lef --out build/lef --site

# Extract the netlists that characterisation reads
extract: gds
	@$(STAGE) extract $(MAKE) --no-print-directory $(CELL:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract $(CONFIG) $*

# Copy built views over the committed ones
views: lef
	cp build/lef/*.lef lef/

# Regenerate the layer table from the kit
layers:
	$(PYTHON) -m hardlib.tech --out tech/layers.toml

test:
	@$(STAGE) test $(PYTHON) -m pytest -v tests

signoff: all
	@$(STAGE) signoff $(SIGNOFF) run $(CONFIG)

check: all
	@$(STAGE) test $(PYTHON) -m pytest -v tests
	@$(STAGE) signoff $(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
