PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
TOOL := $(VENV)/bin/arc-effort
BUILD := build
CORNER := tt
BASES := INVx1 NAND3xp33 NOR2xp33 AOI22xp5 XOR2xp5 MAJIxp5
FLAVOURS := R L SL
CELLS := $(foreach flavour,$(FLAVOURS),$(foreach base,$(BASES),$(base)_ASAP7_75t_$(flavour)))

.PHONY: all venv characterise correction capacitance liberty library report chains mapping publish test check clean

all: chains mapping

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/ready

characterise: $(VENV)/ready
	$(TOOL) --build $(BUILD) characterise --corner $(CORNER) $(CELLS)

# the calculator's edge-shape correction, fitted on two-stage benches and chosen on the tuning chains
correction: characterise
	$(TOOL) --build $(BUILD) correction --corner $(CORNER)

# the written pin capacitance, chosen on the tuning chains
capacitance: correction
	$(TOOL) --build $(BUILD) capacitance --corner $(CORNER)

liberty: capacitance
	$(TOOL) --build $(BUILD) liberty --corner $(CORNER)

# the Liberty again from the models already built, as the planted faults need
library: $(VENV)/ready
	$(TOOL) --build $(BUILD) liberty --corner $(CORNER)

report: liberty
	$(TOOL) --build $(BUILD) report --corner $(CORNER)

chains: report
	$(TOOL) --build $(BUILD) chains --corner $(CORNER)

mapping: liberty
	$(TOOL) --build $(BUILD) map --corner $(CORNER)

# the committed copies of the merged libraries and of the reports
publish: report chains
	cp $(BUILD)/liberty/$(CORNER)/arc_effort_*_$(CORNER).lib liberty/
	mkdir -p reports
	cp $(BUILD)/reports/parameters_$(CORNER).csv $(BUILD)/reports/histograms_$(CORNER).txt \
	  $(BUILD)/reports/chains_$(CORNER).csv $(BUILD)/reports/chain_stages_$(CORNER).csv \
	  $(BUILD)/reports/capacitance_$(CORNER).json reports/
	cp $(BUILD)/model/$(CORNER)/correction.json reports/correction_$(CORNER).json

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

check: all test
	signoff run signoff/arc-effort.toml

clean:
	rm -rf $(BUILD)
