# RACER: `make help` lists the targets. Each target is a `racer` subcommand on one cell of the library
# (CELL=<name>, default the library's top cell; `make cells` lists them) and the default example.
SHELL := /bin/bash
VENV  ?= .venv
RACER := $(VENV)/bin/racer
BUILD := $(or $(RACER_BUILD),build)
SIZES := $(BUILD)/sizing/sizes.json
CELL  ?= $(shell sed -n 's/^top: *\([A-Za-z0-9_]*\).*/\1/p' cells/library.yaml)
C     := --cell $(CELL)

.PHONY: help setup cells size netlist layout drc lvs pex sim-schematic sim-extracted sim-mc mc-long spec signoff signoff-sensors signoff-sensors-full \
        signoff-full cost kit-corners test clean

help: ## list the targets
	@grep -E '^[a-z0-9-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-15s %s\n", $$1, $$2}'
	@echo "  (CELL=$(CELL); cells: $$(sed -n 's/^cells: *\[\(.*\)\].*/\1/p' cells/library.yaml))"

setup: ## system packages, the tool's venv and klayout-pex's venv
	bash scripts/setup.sh

cells: ## the library's cells, in sign-off order
	@sed -n 's/^cells: *\[\(.*\)\].*/\1/p' cells/library.yaml | tr -d ' ' | tr ',' '\n'

size: ## (re)size the default example (build/sizing: sizes.json, sizes.tcl, hand_analysis.md)
	$(RACER) size --example --out $(BUILD)/sizing

# The steps below use the sizing there is (any options: racer size ... --out build/sizing); only when there
# is none do they size the default example first (an order-only prerequisite: a sizing older than the
# sources is still the one asked for). They never overwrite a sizing. When the last racer size into
# build/sizing was refused (it moved the sizing before it to build/sizing/previous/), they stop: the
# example is not what was asked for either.
$(SIZES):
	@if [ -d "$(BUILD)/sizing/previous" ]; then \
	  echo "make: no sizing in $(BUILD)/sizing: the last racer size there was refused (the one before it is in" \
	       "$(BUILD)/sizing/previous/); size again, or 'make size' for the default example" >&2; exit 2; fi
	$(RACER) size --example --out $(BUILD)/sizing

netlist: | $(SIZES) ## xschem batch netlists of CELL: LVS reference and simulation subckt
	$(RACER) netlist $(C)

layout: | $(SIZES) ## CELL's layout generator: its GDS
	$(RACER) layout $(C)

drc: layout ## kit's full DRC deck plus RACER's layout rules on CELL
	$(RACER) drc $(C)

lvs: layout netlist ## kit's LVS of CELL against its xschem netlist
	$(RACER) lvs $(C)

pex: layout netlist ## klayout-pex 2.5D extraction of CELL
	$(RACER) pex $(C)

sim-schematic: netlist ## CELL's benches on the schematic netlist at every corner (the long form's)
	$(RACER) sim $(C) --view schematic --long

sim-extracted: pex ## CELL's benches on the extracted netlist at every corner (the long form's)
	$(RACER) sim $(C) --view extracted --long

sim-mc: netlist pex ## Monte Carlo (the spec's short sample count, fixed seed) on both views
	$(RACER) sim $(C) --view schematic --mc
	$(RACER) sim $(C) --view extracted --mc

mc-long: netlist pex ## the spec's long Monte Carlo (samples_long, same seed) on both views
	$(RACER) sim $(C) --view schematic --mc --long
	$(RACER) sim $(C) --view extracted --mc --long

.PHONY: bench
bench: netlist ## CELL's equation benches (eq. 1, 3-10) on the schematic netlist against the hand figures (build/CELL/bench/)
	$(RACER) bench $(C) --view schematic

spec: ## every cell's spec table and the unmet list from the results so far
	$(RACER) spec --cell all

signoff: ## the short form (CI's) of the example, or of SENSOR="--cs 30f --cr 31f --cp 5p --vref 1.65 --bits 10 [options]" (build/sensors/<name>/)
	$(RACER) signoff $(SENSOR)

signoff-full: ## the long form: every corner of the library and the long Monte Carlo, of the example or of SENSOR="..."
	$(RACER) signoff --long $(SENSOR)

signoff-sensors: ## the library's sensors (cells/sensors.yaml) in the sensor form, as CI (build/sensors/signoff.md)
	$(RACER) signoff --sensor all --form sensor

signoff-sensors-full: ## the library's sensors in the long form: every corner and the Monte Carlo for each
	$(RACER) signoff --sensor all --long

# cost reads the last sign-off; without one it says so (it does not run one: that would size the example
# over the sizing there is)
cost: ## a benchmark (it prints, no test) of the last sign-off: each bench's runs, CPU and wall s, short and long forms
	$(VENV)/bin/python -m racer.cost

kit-corners: ## the kit's device facts at every library corner, measured with ngspice, into racer/kit_corners.json
	$(VENV)/bin/python -m racer.corners --write

.PHONY: paper-tables
paper-tables: ## the paper's Tables I-IV parsed from docs/refs into tests/cases/paper_tables.json (the project writes it: a case)
	$(VENV)/bin/python -m racer.paper --out tests/cases/paper_tables.json

test: ## the test suite (what CI runs)
	$(VENV)/bin/python -m pytest -q tests

clean: ## remove the build folder
	rm -rf build
