# ==============================================================================
# Makefile : environment, views, tests and sign-off of rakcell
# ==============================================================================

PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
CELLS    = $(shell grep -l '^primitive\|^block' designs/*.toml | xargs -n1 basename | sed 's/\.toml$$//')
DRAWN    = $(shell grep -l '^primitive' designs/*.toml | xargs -n1 basename | sed 's/\.toml$$//')
VIEWS    = $(addprefix view-,$(CELLS))
EXTRACTED = $(shell PYTHONPATH=src $(BIN)/python -m rakcell.cli list --extracted)
JOBS    ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK       = ihp-sg13g2

.PHONY: all env views $(VIEWS) commit-views pytest checks tank tank-doc signoff signoff-full pending test clean

# one timed step of make test
define step
	@echo "=== step $(1)"; start=$$(date +%s); $(2) && echo "=== step $(1) took $$(( $$(date +%s) - start )) s"
endef

all: env views signoff

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

env: $(BIN)/rakcell

$(BIN)/rakcell: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test,plot]'
	touch $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

# one KLayout run a cell, each with its own temporary folder (starter.py)
views: env
	@$(MAKE) --no-print-directory -j$(JOBS) $(VIEWS)

# cells that hold a spiral also get the own extraction
$(VIEWS): view-%: env
	PYTHONPATH=src $(BIN)/python -m rakcell.cli build $*
	$(if $(filter $*,$(EXTRACTED)),PYTHONPATH=src $(BIN)/python -m rakcell.cli extract $*)

# copies the built SPICE and LEF views over the committed ones
commit-views: views
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/

# ------------------------------------------------------------------------------
# Tests and own checks
# ------------------------------------------------------------------------------

pytest: env
	$(BIN)/python -m pytest -q

# capacitance stands in for signoff's pex on cells that hold a spiral
checks:
	@for cell in $(DRAWN) vco; do PYTHONPATH=src $(BIN)/python -m rakcell.cli check ring build/gds/$$cell.gds $$cell || exit 1; done
	@for cell in $(EXTRACTED); do PYTHONPATH=src $(BIN)/python -m rakcell.cli check capacitance $$cell || exit 1; done
	@PYTHONPATH=src $(BIN)/python -m rakcell.cli check leads build/gds/vco.gds vco

# tank-part benches on the built schematic views; a missed finding fails
tank: env
	$(BIN)/python benches/tank_parts.py --jobs $(JOBS) --doc build/tank_parts.md --plot build/tank_cv.png --shifts build/tank_shifts.toml

# the same, rewriting the committed datasheet, plot and tank shifts
tank-doc: env
	$(BIN)/python benches/tank_parts.py --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# Every row on the VCO's own extraction costs hours of CPU time, over CI's
# budget, so CI holds the schematic to the rows and faults (vco-ci-schematic),
# runs the rest of the sign-off with the extraction left out (vco-ci), and
# runs pex on the extraction alone (vco-pex). signoff-full is the sign-off
# proper.
signoff:
	signoff run signoff/vco.toml -D form=ci-schematic -D vco_layout= --only spec,faults
	signoff run signoff/vco.toml -D form=pex --only pex
	signoff run signoff/vco.toml -D form=ci -D vco_extracted=

signoff-full: views
	signoff run signoff/vco.toml -j $(JOBS)

pending:
	@echo "signoff/pending: rows not met yet"
	@grep -v -E '^\s*(#|$$)' signoff/pending

test: env
	$(call step,views,$(MAKE) --no-print-directory views)
	$(call step,pytest,$(MAKE) --no-print-directory pytest)
	$(call step,checks,$(MAKE) --no-print-directory checks)
	$(call step,tank,$(MAKE) --no-print-directory tank)
	$(call step,signoff,$(MAKE) --no-print-directory signoff)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
