VENV = .venv
ifneq ($(wildcard $(VENV)/bin/python),)
PYTHON ?= $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
else
PYTHON ?= python3
endif
BAGREL = $(PYTHON) -m bagrel.cli
CONFIG = signoff/flash4.toml

.PHONY: all netlist layout rebuilt test check signoff venv clean

all: netlist layout

netlist:
	$(BAGREL) netlist --out cells

layout:
	$(BAGREL) layout --gds build/gds --lef build/lef

# fresh views for signoff's [[rebuilt]], leaving the committed ones alone
rebuilt:
	$(BAGREL) netlist --out build/cells

venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

test: venv
	$(MAKE) rebuilt layout
	$(MAKE) check

check:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff: rebuilt layout
	signoff run $(CONFIG)

clean:
	rm -rf build
