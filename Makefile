# ==========================================================================
# Makefile : build, simulate and sign off ledgersense
# ==========================================================================
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := offset gain cmrr stability bandwidth testmode supply startup noise system

.PHONY: all rtl run test unit generated smoke signoff clean

all: rtl

# --------------------------------------------------------------------------
# Controller model for co-simulation
# --------------------------------------------------------------------------
rtl: build/ls_ctrl.vvp

build/ls_ctrl.vvp: rtl/ls_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# --------------------------------------------------------------------------
# Whole circuit at tt, every bench once
# --------------------------------------------------------------------------
run: rtl
	@for bench in $(BENCHES); do \
	    signoff sim signoff/ledgersense.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# --------------------------------------------------------------------------
# What CI runs
# --------------------------------------------------------------------------
test: rtl generated smoke unit signoff

generated:
	$(PYTHON) scripts/gen_ladder.py --check
	$(PYTHON) scripts/gen_system.py --check

smoke:
	tests/ctrl/run_smoke.sh

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: rtl
	signoff lock
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	cat signoff/pending

clean:
	rm -rf build
