PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
TOOL := $(VENV)/bin/arc-effort
BUILD := build
CORNER := tt
CORNERS := tt ff ss
BASES := INVx1 NAND3xp33 NOR2xp33 AOI22xp5 XOR2xp5 MAJIxp5
FLAVOURS := R L SL
CELLS := $(foreach flavour,$(FLAVOURS),$(foreach base,$(BASES),$(base)_ASAP7_75t_$(flavour)))
CHAINS_FROM :=

# the CI sample: every corner in one flavour, every cell kind at least once
SAMPLE_tt := R INVx1 NAND3xp33 NOR2xp33
SAMPLE_ff := L INVx1 XOR2xp5 MAJIxp5
SAMPLE_ss := SL INVx1
sample_flavour = $(firstword $(SAMPLE_$(1)))
sample_cells = $(foreach base,$(wordlist 2,9,$(SAMPLE_$(1))),$(base)_ASAP7_75t_$(call sample_flavour,$(1)))

.PHONY: all corner venv pins ranges characterise correction capacitance liberty library report chains mapping \
	sample publish test check clean

# every cell at every corner, then the chain check on the fresh models
all: $(VENV)/ready
	for corner in $(CORNERS); do $(MAKE) corner CORNER=$$corner || exit 1; done
	$(TOOL) --build $(BUILD) flavours --write > /dev/null
	$(TOOL) --build $(BUILD) sweep --corner tt $(CELLS)
	$(TOOL) --build $(BUILD) sizing --corner tt $(FLAVOURS)
	$(MAKE) chains mapping CHAINS_FROM=--build

corner: $(VENV)/ready
	$(TOOL) --build $(BUILD) ranges --corner $(CORNER) $(FLAVOURS)
	$(TOOL) --build $(BUILD) characterise --corner $(CORNER) $(CELLS)
	$(TOOL) --build $(BUILD) correction --corner $(CORNER)
	$(TOOL) --build $(BUILD) capacitance --corner $(CORNER)
	$(TOOL) --build $(BUILD) liberty --corner $(CORNER)
	$(TOOL) --build $(BUILD) report --corner $(CORNER)

# every package at its pinned version; the package is built with the environment's own pinned setuptools
# and wheel, because pip does not apply the constraints to an isolated build environment
$(VENV)/ready: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -c constraints.txt pip setuptools wheel
	$(VENV)/bin/pip install --quiet -c constraints.txt --no-build-isolation -e '.[test]'
	touch $@

venv: $(VENV)/ready

# the pins, written from the environment that builds the shipped set
pins: $(VENV)/ready
	$(VENV)/bin/python -m arc_effort.pins --write constraints.txt

ranges: $(VENV)/ready
	$(TOOL) --build $(BUILD) ranges --corner $(CORNER) $(FLAVOURS)

characterise: $(VENV)/ready
	$(TOOL) --build $(BUILD) characterise --corner $(CORNER) $(CELLS)

# the calculator's pin loads and edge-shape correction, fitted on two-stage benches and chosen on the tuning chains
correction: $(VENV)/ready
	$(TOOL) --build $(BUILD) correction --corner $(CORNER)

# the written pin capacitance, chosen on the tuning chains
capacitance: $(VENV)/ready
	$(TOOL) --build $(BUILD) capacitance --corner $(CORNER)

liberty: $(VENV)/ready
	$(TOOL) --build $(BUILD) liberty --corner $(CORNER)

# the Liberty of every corner from the models already built or shipped, without simulating
library: $(VENV)/ready
	for corner in $(CORNERS); do $(TOOL) --build $(BUILD) liberty --corner $$corner || exit 1; done

report: $(VENV)/ready
	$(TOOL) --build $(BUILD) report --corner $(CORNER)

chains: $(VENV)/ready
	for corner in $(CORNERS); do $(TOOL) --build $(BUILD) chains --corner $$corner $(CHAINS_FROM) || exit 1; done

mapping: $(VENV)/ready
	for corner in $(CORNERS); do $(TOOL) --build $(BUILD) map --corner $$corner || exit 1; done

# the sample characterised afresh after the range pass of its flavour and corner over all arcs
sample: $(VENV)/ready
	$(TOOL) --build $(BUILD) ranges --corner tt $(call sample_flavour,tt)
	$(TOOL) --build $(BUILD) ranges --corner ff $(call sample_flavour,ff)
	$(TOOL) --build $(BUILD) ranges --corner ss $(call sample_flavour,ss)
	$(TOOL) --build $(BUILD) characterise --corner tt $(call sample_cells,tt)
	$(TOOL) --build $(BUILD) characterise --corner ff $(call sample_cells,ff)
	$(TOOL) --build $(BUILD) characterise --corner ss $(call sample_cells,ss)
	$(TOOL) --build $(BUILD) sweep --corner tt $(call sample_cells,tt)
	$(TOOL) --build $(BUILD) sizing --corner tt $(call sample_flavour,tt)
	$(MAKE) library
	for corner in $(CORNERS); do $(TOOL) --build $(BUILD) report --corner $$corner || exit 1; done
	$(TOOL) --build $(BUILD) flavours --write > /dev/null

# the shipped set: per-cell Liberty, models and reports of every corner
publish: $(VENV)/ready
	for corner in $(CORNERS); do $(TOOL) --build $(BUILD) publish --corner $$corner || exit 1; done

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

check: sample
	$(MAKE) chains mapping
	$(MAKE) test
	signoff run signoff/arc-effort.toml

clean:
	rm -rf $(BUILD)
