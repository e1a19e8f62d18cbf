# ============================================================================
# Makefile : build and check the garc slice library
# ============================================================================

CELLS   := garc_csprop_1 garc_csmux_1 garc_endtap_1
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SOURCES := $(wildcard garc/*.py garc/pcells/*.py) tech/sg13g2.toml

GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef) build/lef/garc_site.lef

STAGE    = @start=$$(date +%s); trap 'echo "stage $@: $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all views check test signoff pending lef-commit clean
.SECONDEXPANSION:

all: views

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

build/gds/%.gds build/lef/%.lef: cells/$$*/layout.py cells/$$*/$$*.v $(SOURCES) $(VENV)/ready
	$(PYTHON) -m garc.build $*

build/lef/garc_site.lef: $(SOURCES) $(VENV)/ready
	$(PYTHON) -m garc.lef site --out $@

views: $(GDS) $(LEF)

lef-commit: views
	cp $(LEF) lef/

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check: test signoff

test: $(VENV)/ready
	$(STAGE) $(PYTHON) -m pytest -q tests

signoff: views
	$(STAGE) signoff run signoff/slices.toml

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

clean:
	rm -rf build
