PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
TOOL := $(VENV)/bin/arc-effort
BUILD := build
CORNER := tt
CORNERS := tt ff ss
# the kinds built; NOR3xp33 is listed in the catalogue but not built (arc_effort/cells.py, UNBUILT)
BASES := INVx1 NAND3xp33 NOR2xp33 AOI22xp5 XOR2xp5 MAJIxp5 INVxp33 NAND2xp33 NAND2xp5 AOI21xp33 OAI21xp33 \
	OAI22xp33 XNOR2xp5
FLAVOURS := R L SL
CELLS := $(foreach flavour,$(FLAVOURS),$(foreach base,$(BASES),$(base)_ASAP7_75t_$(flavour)))
CHAINS_FROM :=
# a prefix of the check's steps, for a measurement of each step's time, for example
# TIMED='/usr/bin/time -f "step %e s wall, %U s user, %S s system: %C"'
TIMED ?=

# the CI sample: every corner in one flavour and four of the six first kinds, AOI22xp5 and MAJIxp5 having left it
# for the two-core budget; the other kinds share their benches and are judged in CI by signoff's runs of their
# shipped tables
SAMPLE_tt := R INVx1 NAND3xp33 NOR2xp33
SAMPLE_ff := L INVx1 XOR2xp5
SAMPLE_ss := SL INVx1
# the flop of this flavour at tt: clock to QN, the setup table of D rising and one point of each other bench
SAMPLE_FLOP := R
sample_flavour = $(firstword $(SAMPLE_$(1)))
sample_cells = $(foreach base,$(wordlist 2,9,$(SAMPLE_$(1))),$(base)_ASAP7_75t_$(call sample_flavour,$(1)))

.PHONY: all corner venv pins ranges re-axis characterise correction capacitance liberty library report chains mapping \
	sample publish test refit refit-cases check clean

# every cell at every corner, then the chain check on the fresh models
all: $(VENV)/ready
	for corner in $(CORNERS); do $(MAKE) corner CORNER=$$corner || exit 1; done
	$(TOOL) --build $(BUILD) flavours --write > /dev/null
	$(TOOL) --build $(BUILD) sizes
	$(TOOL) --build $(BUILD) sweep --corner tt $(CELLS)
	$(TOOL) --build $(BUILD) sizing --corner tt $(FLAVOURS)
	$(MAKE) chains mapping CHAINS_FROM=--build

corner: $(VENV)/ready
	$(TOOL) --build $(BUILD) ranges --corner $(CORNER) $(FLAVOURS)
	$(TOOL) --build $(BUILD) characterise --corner $(CORNER) $(CELLS)
	$(TOOL) --build $(BUILD) flop --corner $(CORNER) $(FLAVOURS)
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

# new frozen axis ends from every arc of the catalogue, written into the committed ranges; every cell of the
# corner must then be built again and published
re-axis: $(VENV)/ready
	$(TOOL) --build $(BUILD) ranges --re-axis --corner $(CORNER) $(FLAVOURS)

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
	for corner in $(CORNERS); do $(TIMED) $(TOOL) --build $(BUILD) chains --corner $$corner $(CHAINS_FROM) || exit 1; done

mapping: $(VENV)/ready
	for corner in $(CORNERS); do $(TIMED) $(TOOL) --build $(BUILD) map --corner $$corner || exit 1; done

# the sample characterised afresh after the range pass of its cells and of the arcs that set the frozen axis ends
sample: $(VENV)/ready
	$(TIMED) $(TOOL) --build $(BUILD) ranges --corner tt $(call sample_cells,tt)
	$(TIMED) $(TOOL) --build $(BUILD) ranges --corner ff $(call sample_cells,ff)
	$(TIMED) $(TOOL) --build $(BUILD) ranges --corner ss $(call sample_cells,ss)
	$(TIMED) $(TOOL) --build $(BUILD) characterise --corner tt $(call sample_cells,tt)
	$(TIMED) $(TOOL) --build $(BUILD) characterise --corner ff $(call sample_cells,ff)
	$(TIMED) $(TOOL) --build $(BUILD) characterise --corner ss $(call sample_cells,ss)
	$(TIMED) $(TOOL) --build $(BUILD) flop --sample --corner tt $(SAMPLE_FLOP)
	$(TIMED) $(TOOL) --build $(BUILD) sweep --corner tt $(call sample_cells,tt)
	$(TIMED) $(TOOL) --build $(BUILD) sizing --corner tt $(call sample_flavour,tt)
	$(TIMED) $(MAKE) library
	for corner in $(CORNERS); do $(TIMED) $(TOOL) --build $(BUILD) report --corner $$corner || exit 1; done
	$(TIMED) $(TOOL) --build $(BUILD) flavours --write > /dev/null

# the shipped set: per-cell Liberty, models and reports of every corner
publish: $(VENV)/ready
	for corner in $(CORNERS); do $(TOOL) --build $(BUILD) publish --corner $$corner || exit 1; done

# the tests on every usable core, each test file on one worker, so that a file's fixtures are made once
test: $(VENV)/ready
	$(TIMED) $(VENV)/bin/python -m pytest -q -n auto --dist loadfile tests

# the refit tests over every fresh model of a full build instead of the committed refit cases
refit: $(VENV)/ready
	ARC_EFFORT_REFIT=build $(VENV)/bin/python -m pytest -q tests/test_same_fit.py -k refits_the_same

# the refit cases of the tests, written from the fresh models of a full build
refit-cases: $(VENV)/ready
	$(TOOL) --build $(BUILD) refit-cases

check: sample
	$(MAKE) chains mapping
	$(MAKE) test
	$(TIMED) signoff run signoff/arc-effort.toml

clean:
	rm -rf $(BUILD)
