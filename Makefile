VENV = .venv
ifneq ($(wildcard $(VENV)/bin/python),)
PYTHON ?= $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
else
PYTHON ?= python3
endif
BAGREL = $(PYTHON) -m bagrel.cli
CONFIG = signoff/flash4.toml
TABLES = build/tables/tables.json
MISMATCH = build/tables/mismatch.json

.PHONY: all tables mismatch size netlist layout opcheck figures rebuilt test check signoff characterise venv clean

all: tables mismatch netlist layout

tables: $(TABLES)

$(TABLES): bagrel/gmid.py signoff/flash4.limits.toml
	$(BAGREL) tables --out build/tables

mismatch: $(MISMATCH)

$(MISMATCH): bagrel/mismatch.py
	$(BAGREL) mismatch --out build/tables

# the latch on its benches after extraction, the preamplifier against the extracted latch, then
# the ladder on the front end; each exits 1 and leaves its part of the sizing file alone while
# no candidate meets every constraint
size: $(TABLES) $(MISMATCH)
	$(BAGREL) size --part latch
	$(BAGREL) netlist --out cells
	$(BAGREL) layout --gds build/gds --lef build/lef
	signoff extract $(CONFIG) flash4_latch
	$(BAGREL) size --part preamp
	$(BAGREL) netlist --out cells
	$(BAGREL) size --part ladder

netlist:
	$(BAGREL) netlist --out cells

layout:
	$(BAGREL) layout --gds build/gds --lef build/lef

opcheck: $(TABLES)
	$(BAGREL) opcheck cells/flash4_latch.spice
	$(BAGREL) opcheck cells/flash4_preamp.spice

# the plots need matplotlib, which only this target installs
figures: $(TABLES) $(MISMATCH)
	$(PYTHON) -m pip install --quiet -e '.[plot]'
	$(BAGREL) figures --out doc/figures

# fresh views for signoff's [[rebuilt]], leaving the committed ones alone
rebuilt:
	$(BAGREL) netlist --out build/cells

venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

test: venv
	$(MAKE) rebuilt layout tables mismatch
	$(MAKE) check

check:
	$(PYTHON) -m pytest -q tests
	$(BAGREL) opcheck cells/flash4_latch.spice
	$(BAGREL) opcheck cells/flash4_preamp.spice
	signoff run $(CONFIG)
	signoff extract $(CONFIG) flash4_latch
	$(BAGREL) coupling build/extracted/flash4_latch.spice

signoff: rebuilt layout
	signoff run $(CONFIG)

# the design benches over every corner and case, with the front end's second run on ideal taps
characterise: rebuilt layout
	signoff run signoff/characterise.toml --only spec

clean:
	rm -rf build
