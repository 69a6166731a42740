# ==========================================================================
# Makefile : build, simulate and sign off ledgersense
# ==========================================================================
PYTHON  ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := op offset gain cmrr stability bandwidth testmode stleak nonlin supply startup noise system

.PHONY: all rtl gds kit-rules run crossings test unit generated smoke signoff clean

all: rtl gds

# --------------------------------------------------------------------------
# Controller model for co-simulation
# --------------------------------------------------------------------------
rtl: build/ls_ctrl.vvp

build/ls_ctrl.vvp: rtl/ls_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# --------------------------------------------------------------------------
# Drawn core and the kit rules measured on it
# --------------------------------------------------------------------------
gds: build/gds/ls_core.gds

build/gds/ls_core.gds: layout/ls_core.py cells/ls_core.spice
	$(LAYOUT_PYTHON) layout/ls_core.py $@

kit-rules: gds
	$(PYTHON) layout/kit_rules.py build/gds/ls_core.gds ls_core

# --------------------------------------------------------------------------
# Whole circuit at tt, every bench once
# --------------------------------------------------------------------------
run: rtl gds
	@for bench in $(BENCHES); do \
	    signoff sim signoff/ledgersense.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# --------------------------------------------------------------------------
# Crossings, outside CI
# --------------------------------------------------------------------------
crossings: rtl gds
	$(PYTHON) scripts/crossings.py

# --------------------------------------------------------------------------
# Controller through the stock OpenROAD flow, and the gate-level system run
# --------------------------------------------------------------------------
.PHONY: flow system-gates

flow:
	flow/run_flow.sh

system-gates: gds
	scripts/system_gates.sh

# --------------------------------------------------------------------------
# What CI runs
# --------------------------------------------------------------------------
test: rtl gds generated smoke unit kit-rules signoff

generated:
	$(PYTHON) scripts/gen_ladder.py --check
	$(PYTHON) scripts/gen_system.py --check

smoke:
	tests/ctrl/run_smoke.sh

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: rtl gds
	signoff lock
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	cat signoff/pending

clean:
	rm -rf build
