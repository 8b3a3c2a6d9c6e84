# Dowse: capacitance multiplier on IHP SG13G2

BASE_PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
DESIGN := designs/capmult_m9.toml
CELLS := capmult_caps capmult_followers

# The project's own venv, made by the first make and renewed when pyproject.toml changes
VENV := .venv
VENV_STAMP := $(VENV)/installed
PYTHON := $(VENV)/bin/python

export PDK_ROOT
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)/src

SPEC_SOURCES := src/dowse/spec.py $(DESIGN)
PLAN_SOURCES := $(SPEC_SOURCES) src/dowse/layout/floorplan.py

.PHONY: all venv tables tables-doc netlists layouts views test lock lock-pending clean
.SECONDARY:

all: venv tables netlists layouts

# venv
venv: $(VENV_STAMP)

$(VENV_STAMP): pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -e '.[test,doc]'
	touch $@

# gm/ID tables and mismatch coefficients, cached in build/tables under their version
tables: | $(VENV_STAMP)
	$(PYTHON) -m dowse.cli tables

tables-doc: tables
	$(PYTHON) doc/tables/plot.py doc/tables

# netlists
netlists: $(CELLS:%=build/netlist/%.spice)

$(CELLS:%=build/netlist/%.spice) &: $(PLAN_SOURCES) src/dowse/netlist.py | $(VENV_STAMP)
	$(PYTHON) -m dowse.netlist $(DESIGN) build/netlist

# committed copies, held equal to the build by signoff's rebuilt check
views: netlists
	cp $(CELLS:%=build/netlist/%.spice) views/

# layouts: kit PCells placed by KLayout, then wired with gdstk
layouts: $(CELLS:%=build/gds/%.gds)

build/place/%.gds: $(PLAN_SOURCES) src/dowse/layout/place.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz \
		-r src/dowse/layout/place.py -rd cell=$* -rd design=$(DESIGN) -rd out=$@

build/gds/%.gds: build/place/%.gds src/dowse/layout/route.py | $(VENV_STAMP)
	mkdir -p $(@D)
	$(PYTHON) -m dowse.layout.route $< $@

# tests, then the sign-off of what was just built
test: all
	$(PYTHON) -m pytest -q || { status=$$?; \
		[ $$status -ne 5 ] || echo "pytest collected no test" >&2; exit $$status; }
	signoff run signoff/capmult.toml

# The locked limits are copied, never edited. The pending list is copied once
# and then only narrowed, so it has a target of its own.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

lock-pending:
	cp ../shared/lock/signoff/pending signoff/pending

clean:
	rm -rf build
