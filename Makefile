# Ilmat flow

DESIGN ?= comparator
BUILD = build/$(DESIGN)
SIZING = designs/$(DESIGN)/sizing.tcl
ILMAT = tclsh bin/ilmat
APT_PACKAGES = tcl tcllib make patch time python3-matplotlib
TOOLS = tclsh ngspice magic netgen klayout signoff

all: signoff

setup:
	@missing=""; \
	for package in $(APT_PACKAGES); do \
	    dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "setup: installing$$missing"; \
	    apt-get update -qq && apt-get install -y -qq $$missing; \
	fi
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "setup: PDK_ROOT does not hold sky130A"; exit 1; }

# Characterisation tables: `make tables` rewrites the committed ones,
# `make tables-rebuilt` writes fresh ones for signoff to compare
JOBS ?= $(shell nproc)
TABLES ?= tables

tables:
	$(ILMAT) characterise -jobs $(JOBS) -out $(TABLES)

tables-rebuilt:
	$(ILMAT) characterise -jobs $(JOBS) -out build/tables

plots:
	/usr/bin/python3 doc/plots.py tables doc/plots doc/sizing_front.tsv

netlist: $(BUILD)/netlist/$(DESIGN).spice
benches: $(BUILD)/benches/decision.sp
layout: $(BUILD)/gds/$(DESIGN).gds

$(BUILD)/netlist/$(DESIGN).spice: $(SIZING) lib/ilmat/*.tcl
	$(ILMAT) netlist $(DESIGN)

$(BUILD)/benches/decision.sp: $(SIZING) lib/ilmat/*.tcl templates/benches/*
	$(ILMAT) benches $(DESIGN)

# The layout's wiring report extracts it against the schematic netlist
$(BUILD)/gds/$(DESIGN).gds: $(SIZING) lib/ilmat/*.tcl lib/ilmat/layout/* $(BUILD)/netlist/$(DESIGN).spice
	$(ILMAT) layout $(DESIGN)

signoff: setup netlist benches layout tables-rebuilt
	signoff run signoff/$(DESIGN).toml

test: setup
	tclsh tests/run.tcl
	@echo "Listed misses (tests/misses):"
	@cat tests/misses

clean:
	rm -rf build

.PHONY: all setup tables tables-rebuilt plots netlist benches layout signoff test clean cycle-cost size

# Time ngspice on the extracted block at one thread, for the CI budget
CYCLE_COST = build/cycle_cost
cycle-cost: benches
	signoff extract signoff/$(DESIGN).toml $(DESIGN)
	mkdir -p $(CYCLE_COST)
	for cycles in 0 400; do \
	    sed -e "s|@LIBRARY@|$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice|" \
	        -e "s|@NETLIST@|../extracted/$(DESIGN).spice|" \
	        -e "s|@STOP@|$$(( cycles * 10 + 2 ))n|" \
	        $(BUILD)/benches/cycle_cost.sp > $(CYCLE_COST)/cycles_$$cycles.sp; \
	    ( cd $(CYCLE_COST) && /usr/bin/time -f "$$cycles cycles: %e s" ngspice -b cycles_$$cycles.sp > cycles_$$cycles.out ) || exit 1; \
	    grep -q "Simulation executed" $(CYCLE_COST)/cycles_$$cycles.out && ! grep -q "aborted" $(CYCLE_COST)/cycles_$$cycles.out || { echo "cycle-cost: the run of $$cycles cycles did not finish"; exit 1; }; \
	done

# Sizing: `make size` rewrites the committed sizing, its front and its report
size:
	$(ILMAT) size $(DESIGN) -jobs $(JOBS)
	/usr/bin/python3 doc/plots.py tables doc/plots doc/sizing_front.tsv
