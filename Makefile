PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin
SIGNOFF ?= signoff

.PHONY: all model tables netlist layout margins test signoff check clean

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

layout: netlist
	$(BIN)/weyr layout sky130

margins: netlist
	$(BIN)/weyr margins sky130

test: $(BIN)/weyr
	$(BIN)/pytest -q

signoff: layout
	$(SIGNOFF) run signoff/integrator_sky130.toml
	$(SIGNOFF) run signoff/integrator_sg13g2.toml

check: all test signoff

clean:
	rm -rf build
