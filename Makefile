# ============================================================================
# Makefile   Hatvane benches, tests and sign-off
# ============================================================================
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON  ?= python3
CONFIG  := signoff/hatvane.toml
ROWS    := tune gain stage noise wakeup powerdown stability oscillation
BLOCKS  := clock comparator ladder dac_element dac_delay lattice prefilter resonator_ac

.PHONY: all typical blocks layout layout-plot test check clean

# stage at typical, results table
all: typical

typical:
	mkdir -p build
	signoff sim $(CONFIG) $(ROWS) --corner typical --samples 0 -j 8 | tee build/typical.log
	$(PYTHON) scripts/results.py build/typical.log

# block benches at typical, no rows
blocks:
	mkdir -p build
	signoff sim $(CONFIG) $(BLOCKS) --corner typical -j 4 | tee build/blocks.log

# drawn resonator core, GDS and plot
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	klayout -zz -r layout/resonator_core.py

layout-plot: layout
	klayout -zz -r layout/plot.py

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# whole check, as CI runs it: every configuration in signoff/
check: test
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

clean:
	rm -rf build
