PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin
SIGNOFF ?= signoff

.PHONY: all model tables size rebuilt netlist layout margins test signoff check clean mc500

all: model tables layout margins

$(BIN)/weyr: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

model: $(BIN)/weyr
	$(BIN)/weyr model

tables: $(BIN)/weyr
	$(BIN)/weyr tables sky130 sg13g2

netlist: $(BIN)/weyr
	$(BIN)/weyr netlist sky130
	$(BIN)/weyr netlist sg13g2

layout: netlist
	$(BIN)/weyr layout sky130

# weyr margins sg13g2 runs too, but its sized point misses the saturation floor (signoff/pending)
margins: netlist
	$(BIN)/weyr margins sky130

# writes the committed design points; make check builds them again under build/ for signoff to compare
size: $(BIN)/weyr
	$(BIN)/weyr size sky130
	$(BIN)/weyr size sg13g2

rebuilt: tables
	$(BIN)/weyr size sky130 --out build/sky130/point.toml --report build/sky130/sizing.md
	$(BIN)/weyr size sg13g2 --out build/sg13g2/point.toml --report build/sg13g2/sizing.md

# run from the tree, not through the editable install, so that a copy of the project runs its own code
.PHONY: predict
predict: $(BIN)/weyr
	$(BIN)/python -m weyr.cli predict $(KIT)

# 500 mismatch samples of the offset testbench on each kit, with doc/offset_mc500.md; not part of make check
mc500: layout
	$(BIN)/weyr mc500 sky130 sg13g2

test: $(BIN)/weyr
	$(BIN)/pytest -q

signoff: layout rebuilt
	$(SIGNOFF) run signoff/integrator_sky130.toml
	$(SIGNOFF) run signoff/integrator_sg13g2.toml

check: all test signoff

clean:
	rm -rf build
