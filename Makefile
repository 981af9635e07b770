# RACER: `make help` lists the targets. Every target is a `racer` subcommand on the default example.
SHELL := /bin/bash
VENV  ?= .venv
RACER := $(VENV)/bin/racer
CELL  := racer_core
B     := $(or $(RACER_BUILD),build)/$(CELL)
GDS   := $(B)/layout/$(CELL).gds
LVSN  := $(B)/netlist/$(CELL)_lvs.spice
SIMN  := $(B)/netlist/$(CELL).spice
PEXN  := $(B)/pex/$(CELL)_pex.spice


.PHONY: help setup size netlist layout drc lvs pex sim-schematic sim-extracted sim-mc spec signoff test clean

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-15s %s\n", $$1, $$2}'

setup: ## system packages, the tool's venv and klayout-pex's venv
	bash scripts/setup.sh

size: ## first sizing of the default example (writes sizes.json, sizes.tcl, hand_analysis.md)
	$(RACER) size --example --out $(B)

netlist: size ## xschem batch netlists: LVS reference and simulation subckt
	$(RACER) netlist

layout: size ## klayout.db generator: the cell's GDS
	$(RACER) layout

drc: layout ## kit's full DRC deck plus our layout rules
	$(RACER) drc $(GDS)

lvs: layout netlist ## kit's LVS against the xschem netlist
	$(RACER) lvs $(GDS) $(LVSN)

pex: layout netlist ## klayout-pex 2.5D extraction
	$(RACER) pex $(GDS) --schematic $(LVSN)

sim-schematic: netlist ## benches on the schematic netlist at every corner
	$(RACER) sim --netlist $(SIMN) --view schematic --corner all

sim-extracted: pex ## benches on the extracted netlist at every corner
	$(RACER) sim --netlist $(PEXN) --view extracted --corner all

sim-mc: netlist ## Monte Carlo of cmim and MOS mismatch (fixed seed)
	$(RACER) sim --netlist $(SIMN) --view schematic --mc

spec: ## the spec table and the unmet list from the results so far
	$(RACER) spec

signoff: ## the whole road on the default example, with a markdown report
	$(RACER) signoff

test: ## the test suite (what CI runs)
	$(VENV)/bin/python -m pytest -q tests

clean: ## remove the build folder
	rm -rf build
