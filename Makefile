# ==============================================================================
# Makefile : environment, views, tests and sign-off of rakcell
# ==============================================================================

PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
CELLS    = $(shell ls designs/*.toml | xargs -n1 basename | sed 's/\.toml$$//')
export PDK_ROOT ?= /opt/pdk
export PDK       = ihp-sg13g2

.PHONY: all env views commit-views pytest checks signoff pending test clean

all: env views signoff

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

env: $(BIN)/rakcell

$(BIN)/rakcell: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

views: env
	PYTHONPATH=src $(BIN)/python -m rakcell.cli build

# copies the built SPICE and LEF views over the committed ones
commit-views: views
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/

# ------------------------------------------------------------------------------
# Tests and own checks
# ------------------------------------------------------------------------------

pytest: env
	$(BIN)/python -m pytest -q

checks: views
	@for cell in $(CELLS); do PYTHONPATH=src $(BIN)/python -m rakcell.cli check ring build/gds/$$cell.gds $$cell || exit 1; done

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: views
	signoff run signoff/vco.toml

pending:
	@echo "signoff/pending: rows not met yet"
	@grep -v -E '^\s*(#|$$)' signoff/pending

test: views pytest checks signoff pending

clean:
	rm -rf build
