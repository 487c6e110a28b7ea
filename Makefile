PYTHON ?= python3
BAGREL = $(PYTHON) -m bagrel.cli
CONFIG = signoff/flash4.toml

.PHONY: all netlist layout rebuilt test signoff clean

all: netlist layout

netlist:
	$(BAGREL) netlist --out cells

layout:
	$(BAGREL) layout --gds build/gds --lef build/lef

# fresh views for signoff's [[rebuilt]], leaving the committed ones alone
rebuilt:
	$(BAGREL) netlist --out build/cells

test: rebuilt layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff: rebuilt layout
	signoff run $(CONFIG)

clean:
	rm -rf build
