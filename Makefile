PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
TOOL := $(VENV)/bin/arc-effort
BUILD := build
CORNER := tt
CELLS := INVx1_ASAP7_75t_R NAND3xp33_ASAP7_75t_R NOR2xp33_ASAP7_75t_R
FLAVOURS := R
LIBRARIES := $(foreach flavour,$(FLAVOURS),$(BUILD)/liberty/$(CORNER)/arc_effort_$(flavour)_$(CORNER).lib)

.PHONY: all venv characterise liberty library report test check clean

all: report

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/ready

characterise: $(VENV)/ready
	$(TOOL) --build $(BUILD) characterise --corner $(CORNER) $(CELLS)

liberty: characterise
	$(TOOL) --build $(BUILD) liberty --corner $(CORNER)

# the Liberty again from the models already built, as the planted faults need
library: $(VENV)/ready
	$(TOOL) --build $(BUILD) liberty --corner $(CORNER)

report: liberty
	$(TOOL) --build $(BUILD) report --corner $(CORNER)

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

check: all test
	signoff run signoff/arc-effort.toml

clean:
	rm -rf $(BUILD)
