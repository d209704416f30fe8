# ==============================================================================
# Makefile  views, tests and sign-off of TULKA
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := PYTHONPATH=src $(VENV)/bin/python
CONFIGS := primitives frontend

.PHONY: all deps views lef signoff test check-layout clean

all: signoff

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

deps: $(VENV)/stamp

$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

views: deps
	$(PY) -m tulka.build primitives --out build
	$(PY) -m tulka.build sheets --out build/sheets

# committed LEF copies, held equal to the built ones by signoff's rebuilt check
lef: views
	mkdir -p lef
	cp build/lef/*.lef lef/

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

# every configuration runs; the target fails if any of them ends in FAIL or ERROR
signoff: views
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

test: deps views
	$(PY) -m pytest -q
	$(PY) -m tulka.checks build/gds/*.gds build/sheets/gds/*.gds

# own checks of guard rings and resistor end dummies on the built GDS
check-layout: views
	$(PY) -m tulka.checks build/gds/*.gds build/sheets/gds/*.gds

clean:
	rm -rf build
