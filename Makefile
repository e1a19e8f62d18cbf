# ============================================================================
# Makefile : build and check the garc slice library
# ============================================================================

CELLS     := garc_cntbit_1 garc_csprop_1 garc_csmux_1 garc_endtap_1
CORNERS   := garc_tt_1p20V_25C garc_ss_1p08V_125C
VENV      := build/venv
PYTHON    := $(VENV)/bin/python
SOURCES   := $(wildcard garc/*.py garc/pcells/*.py) tech/sg13g2.toml
CHARACTER := $(wildcard garc/char/*.py) signoff/slices.limits.toml

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef) build/lef/garc_site.lef
NETLISTS  := $(CELLS:%=build/extracted/%.spice)
LIBS      := $(CORNERS:%=build/lib/%.lib)
MODELS    := $(CELLS:%=build/verilog/%.v)
BLOCK     := build/block
COUNTERS  := garc_cnt8_csel garc_cnt16_csel
TILER     := $(wildcard garc/tiler/*.py) garc/tiler/tracks.toml
ROWS      := $(foreach counter,$(COUNTERS),build/counters/$(counter).gds build/counters/$(counter).lef build/counters/$(counter).spice)
KIT       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KITCELLS  := sg13g2_lgcp_1 sg13g2_dfrbpq_1
KITFILES  := $(KIT)/spice/sg13g2_stdcell.spice $(KIT)/lef/sg13g2_stdcell.lef $(KIT)/verilog/sg13g2_stdcell.v
KITLIBS   := $(CORNERS:%=build/kitcells/lib/%.lib)

STAGE    = @start=$$(date +%s); trap 'echo "stage $@: $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all views lib block counters describe picture check test signoff signoff-counters kitcells crosscheck report access \
        blocksim pending \
        lef-commit lib-commit verilog-commit report-commit counters-commit clean
.SECONDEXPANSION:

all: views lib $(MODELS) counters block

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Layouts and LEF abstracts
# ----------------------------------------------------------------------------

build/gds/%.gds build/lef/%.lef: cells/$$*/layout.py $$(wildcard cells/$$*/wiring.toml) cells/$$*/$$*.v $(SOURCES) $(VENV)/ready
	$(PYTHON) -m garc.build $*

build/lef/garc_site.lef: $(SOURCES) $(VENV)/ready
	$(PYTHON) -m garc.lef site --out $@

views: $(GDS) $(LEF)

lef-commit: views
	cp $(LEF) lef/

# ----------------------------------------------------------------------------
# Extraction, characterisation and Verilog models
# ----------------------------------------------------------------------------
# The characteriser simulates the netlists that signoff extracts, and the
# Verilog models take their delays from the committed Liberty files.

$(NETLISTS) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) signoff/slices.toml
	signoff extract signoff/slices.toml $(CELLS)

$(LIBS) &: $(NETLISTS) $(LEF) $(foreach cell,$(CELLS),cells/$(cell)/char.toml) $(CHARACTER)
	$(STAGE) $(PYTHON) -m garc.char --out build/lib --lef build/lef $(CELLS)

lib: $(LIBS)

$(MODELS) &: $(CORNERS:%=lib/%.lib) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) $(CHARACTER)
	$(PYTHON) -m garc.char.verilog --typical lib/garc_tt_1p20V_25C.lib --corner lib/garc_ss_1p08V_125C.lib \
	    --out build/verilog $(CELLS)

lib-commit: lib
	cp $(LIBS) lib/

verilog-commit: $(MODELS)
	cp $(MODELS) verilog/

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------
# The block's netlist follows the cell list of signoff/slices.toml, and the
# flow runs whole whenever the netlist, the views or the scripts change.

$(BLOCK)/src/garc_column.v $(BLOCK)/src/cells.mk &: flow/block/generate.py signoff/slices.toml $(GDS) \
        $(CELLS:%=lef/%.lef) $(CORNERS:%=lib/%.lib) $(VENV)/ready
	$(PYTHON) flow/block/generate.py --out $(BLOCK)/src

$(BLOCK)/6_final.odb $(BLOCK)/6_final.gds &: $(BLOCK)/src/garc_column.v $(BLOCK)/src/cells.mk \
        $(wildcard flow/*.mk flow/*.tcl flow/block/*.mk flow/block/*.tcl flow/block/*.sdc flow/block/*.sh)
	$(STAGE) flow/block/run.sh $(BLOCK)

block: $(BLOCK)/6_final.odb

# ----------------------------------------------------------------------------
# Tiled counters
# ----------------------------------------------------------------------------
# The descriptions in counters/ are written by `make describe` from the track
# table and the drawn slices, and committed; the build reads them as they are,
# so that a fault planted in a description reaches the layout and the
# schematic alike.

$(ROWS) &: $(COUNTERS:%=counters/%.toml) $(TILER) $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) \
        signoff/slices.toml $(SOURCES) $(VENV)/ready
	$(PYTHON) -m garc.tiler build $(COUNTERS)

counters: $(ROWS)

describe: $(GDS)
	$(PYTHON) -m garc.tiler describe $(COUNTERS)

build/counters/garc_cnt8_csel.png: build/counters/garc_cnt8_csel.gds garc/tiler/picture.py
	$(PYTHON) -m garc.tiler.picture garc_cnt8_csel --gds $< --out $@ --pieces 4

picture: build/counters/garc_cnt8_csel.png

counters-commit: counters
	cp $(COUNTERS:%=build/counters/%.lef) $(COUNTERS:%=build/counters/%.spice) counters/

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
# Two kit cells are characterised from the kit's own netlist, LEF and Verilog
# as they are under PDK_ROOT, to judge the flip-flop and clock-gate runs on
# cells that garc did not draw. Their Liberty stays in build/kitcells.

$(KITLIBS) &: $(KITCELLS:%=kitcells/cells/%/char.toml) $(KITFILES) $(CHARACTER) $(VENV)/ready
	$(STAGE) $(PYTHON) -m garc.char --root kitcells --netlists $(word 1,$(KITFILES)) --lef $(word 2,$(KITFILES)) \
	    --verilog $(word 3,$(KITFILES)) --out build/kitcells/lib --runs build/kitcells/char $(KITCELLS)

kitcells: $(KITLIBS)
	$(STAGE) signoff run signoff/kitcells.toml

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check: test crosscheck report access blocksim signoff signoff-counters kitcells

test: $(VENV)/ready
	$(STAGE) $(PYTHON) -m pytest -q tests

signoff: all
	$(STAGE) signoff run signoff/slices.toml

signoff-counters: all
	$(STAGE) signoff run signoff/counters.toml

crosscheck: $(VENV)/ready
	$(STAGE) $(PYTHON) -m garc.char.crosscheck

build/report/comparison.rst: $(CORNERS:%=lib/%.lib) $(CHARACTER) $(VENV)/ready
	$(PYTHON) -m garc.char.report --out $@

report: build/report/comparison.rst
	diff -u doc/comparison.rst build/report/comparison.rst

report-commit: build/report/comparison.rst
	cp $< doc/comparison.rst

access: $(BLOCK)/6_final.odb
	$(PYTHON) flow/block/access.py $(BLOCK)/5_2_route.log --lef lef

blocksim: $(BLOCK)/src/garc_column.v
	$(STAGE) $(PYTHON) flow/block/simulate.py --netlist $(BLOCK)/src/garc_column.v --out $(BLOCK)/sim

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

clean:
	rm -rf build
