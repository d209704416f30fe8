# ==============================================================================
# Makefile  views, tests and sign-off of TULKA
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := PYTHONPATH=src $(VENV)/bin/python
CONFIGS := primitives frontend
WORKERS ?= $(shell nproc)

.PHONY: all deps views lef pictures tables sizing schematics ota-bench ota-extracted network-extracted integrator-layout supply-drops reduced reduced-pex windows short-forms plots gradient mc500 signoff test check-layout clean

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

SHEETS  := build/sheets/stamp
GENERATORS := $(filter-out src/tulka/views/picture.py,$(wildcard src/tulka/*.py src/tulka/primitives/*.py src/tulka/views/*.py))

views: deps schematics $(SHEETS)
	$(PY) -m tulka.build primitives --out build
	$(PY) -m tulka.build frontend --out build

# the round-trip sheets are drawn again only when a generator changes
$(SHEETS): $(GENERATORS) | $(VENV)/stamp
	$(PY) -m tulka.build sheets --out build/sheets
	touch $@

# committed LEF copies, held equal to the built ones by signoff's rebuilt check
lef: views
	mkdir -p lef
	cp build/lef/*.lef lef/

# layout pictures of the drawn blocks in doc/ota.rst and doc/integrator.rst, committed with their generator
PICTURED := booster_n booster_p cmfb ota network integrator

pictures: views
	@for cell in $(PICTURED); do \
	  $(PY) -m tulka.views.picture build/gds/$$cell.gds doc/figures/$$cell.png || exit 1; \
	done

# ------------------------------------------------------------------------------
# gm/ID tables: one ngspice thread per run, each run in its own folder
# ------------------------------------------------------------------------------

TABLES := build/tables/stamp

tables: $(TABLES)

$(TABLES): sizing/sweep.sp src/tulka/sizing/sweep.py | $(VENV)/stamp
	$(PY) -m tulka.sizing.sweep --out build/tables --workers $(WORKERS)
	touch $@

# ------------------------------------------------------------------------------
# Sizing of the OTA from the tables, and its schematics
# ------------------------------------------------------------------------------

SIZING  := build/sizing/ota.json
NETWORK := build/sizing/network.json

sizing: $(SIZING) $(NETWORK)

$(SIZING): sizing/design.toml $(TABLES) $(filter-out src/tulka/sizing/network.py,$(wildcard src/tulka/sizing/*.py))
	$(PY) -m tulka.sizing

# Rin, the DAC switches and their drivers, by ngspice at every corner point
$(NETWORK): sizing/design.toml sizing/network_on.sp sizing/network_zero.sp src/tulka/sizing/network.py \
            src/tulka/sizing/design.py src/tulka/sizing/sweep.py src/tulka/cells.py \
            signoff/frontend.limits.toml | $(VENV)/stamp
	$(PY) -m tulka.sizing.network --out build/sizing --workers $(WORKERS)

schematics: $(SIZING) $(NETWORK)
	$(PY) -m tulka.blocks --out build/spice

# characterisation of the sized OTA at every corner and crossing, outside CI
ota-bench: $(SIZING)
	$(PY) benches/ota_schematic.py --all --crossings --corner tt typical 27 1.4 --workers $(WORKERS)

# the same bench on the OTA as signoff extract writes it, at tt and the four binding corners
ota-extracted: views
	signoff extract signoff/frontend.toml ota
	$(PY) benches/ota_schematic.py --netlist build/extracted/ota.spice --out build/ota_extracted --cold \
	  --corner tt typical 27 1.4 --corner ss high -40 1.3 --corner ff low 125 1.3 \
	  --corner ff high 125 1.3 --corner ss low 125 1.5 --workers $(WORKERS)

# the dac bench at tt on the integrator with its network as signoff extract writes it, against the schematic
network-extracted: views
	signoff extract signoff/frontend.toml network
	$(PY) benches/network_extracted.py --extracted build/extracted/network.spice --out build/network_extracted \
	  --samples 40 --workers $(WORKERS)

# signoff/frontend.toml does not give the integrator its layout yet, because every row would then run on its
# extraction (doc/integrator.rst, Section 8); this copy does, for the runs outside CI
TRIAL := build/integrator_layout.toml

$(TRIAL): signoff/frontend.toml
	mkdir -p build
	sed -e '/^name = "integrator"$$/a layout     = "build/gds/{cell}.gds"\nparasitics = "rc"\nschematic  = "build/spice/integrator_drawn.spice"' \
	  signoff/frontend.toml > $@

# drc, lvs, pex and lef of the drawn integrator, outside CI
integrator-layout: views $(TRIAL)
	signoff run $(TRIAL) --only drc,lvs,pex,lef

# supply drops at tt of every drawn block after extraction, outside CI; the smaller blocks' operating points
# converge warm under ngspice's default solver (the network's under no other), the OTA's and the
# integrator's cold under KLU
DROPS_WARM := booster_n booster_p cmfb ota_core network
DROPS_COLD := ota integrator

supply-drops: views $(TRIAL)
	signoff extract $(TRIAL) $(DROPS_WARM) $(DROPS_COLD)
	@status=0; for cell in $(DROPS_WARM); do \
	  $(PY) benches/supply_drop.py --cell $$cell --solver sparse --extracted build/extracted/$$cell.spice \
	    --out build/supply_drop/$$cell || status=1; \
	done; for cell in $(DROPS_COLD); do \
	  $(PY) benches/supply_drop.py --cell $$cell --cold --extracted build/extracted/$$cell.spice \
	    --out build/supply_drop/$$cell || status=1; \
	done; exit $$status

# the benches' netlists: signoff extract, the schematic's DC terminal currents at tt and the reduction of
# each cell, outside CI
REDUCED := ota network integrator

reduced: views $(TRIAL)
	signoff extract $(TRIAL) $(REDUCED)
	$(PY) benches/terminal_currents.py --cells $(REDUCED) --out build/reduced
	@for cell in $(REDUCED); do \
	  $(PY) -m tulka.netlist $$cell --extracted build/extracted/$$cell.spice \
	    --currents build/reduced/$$cell.currents.json --out build/reduced/$$cell.spice || exit 1; \
	done

# the command's own check of a reduced netlist: the OTA's as its extracted, outside CI
REDUCED_TRIAL := build/reduced_ota.toml

$(REDUCED_TRIAL): signoff/frontend.toml
	mkdir -p build
	sed -e '/^name       = "ota"$$/a extracted  = "build/reduced/ota.spice"' signoff/frontend.toml > $@

reduced-pex: reduced $(REDUCED_TRIAL)
	signoff run $(REDUCED_TRIAL) --only pex

# the trial configuration with the reduced integrator as its extracted, for the benches' runs outside CI
REDUCED_INTEGRATOR := build/reduced_integrator.toml

$(REDUCED_INTEGRATOR): $(TRIAL)
	sed -e '/^schematic  = "build\/spice\/integrator_drawn.spice"$$/a extracted  = "build/reduced/integrator.spice"' \
	  $(TRIAL) > $@

# operating-point windows and crossings of the extracted benches, from the schematic at the 45 points of the
# binding rows, committed with their generator; outside CI, at most three ngspice runs at once
windows: schematics
	$(PY) benches/windows.py --out build/windows --file benches/windows.json --workers 3

# each bench's extracted form on the flattened schematic against its sign-off form at tt, outside CI
short-forms: schematics
	$(PY) benches/short_forms.py --out build/short_forms --table benches/short_forms.md --workers 3

# figures of doc/device_tables.rst, committed with their generator
plots: $(TABLES)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[plot]'
	$(PY) -m tulka.sizing.plots --tables build/tables --out doc/figures

# Monte Carlo benches of the integrator's schematic for 500 fixed-seed samples, outside CI
mc500: schematics
	signoff sim signoff/frontend.toml dac op --schematic --corner tt --samples 500 --out build/mc500

# Rd mismatch under a 1 %/mm sheet-resistance gradient, interleaved and side by side
gradient: deps
	$(PY) benches/rd_gradient.py --direction x
	$(PY) benches/rd_gradient.py --direction y

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

# every configuration runs; the target fails if any of them ends in FAIL or ERROR
signoff: views
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

test: deps views $(TABLES) $(SIZING) $(NETWORK)
	$(PY) -m pytest -q
	$(PY) -m tulka.checks build/gds/*.gds build/sheets/gds/*.gds

# own checks of guard rings and resistor end dummies on the built GDS
check-layout: views
	$(PY) -m tulka.checks build/gds/*.gds build/sheets/gds/*.gds

clean:
	rm -rf build
