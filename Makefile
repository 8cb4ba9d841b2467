# ============================================================================
# Makefile   Hatvane benches, tests and sign-off
# ============================================================================
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON  ?= python3
CONFIG  := signoff/hatvane.toml
ROWS    := tune gain stage noise wakeup powerdown stability oscillation
BLOCKS  := clock comparator ladder dac_element dac_delay lattice prefilter resonator_ac next_stage_load
CROSSED := comparator ladder dac_element dac_delay clock lattice prefilter stability tune powerdown
CORNERS := typical,slow_hot,slow_cold,fast_hot,fast_cold
comma   := ,
MISMATCH ?= build/mismatch

.PHONY: all typical blocks mismatch logic flow model-typical layout extract layout-plot plots records test check method-check eight-phase band-edges oscillation-record crossed clean

# stage at typical, results table
all: typical

typical: extract
	mkdir -p build
	signoff sim $(CONFIG) $(ROWS) --corner typical --samples 0 -j 8 | tee build/typical.log
	$(PYTHON) scripts/results.py build/typical.log

# block benches at typical, no rows
blocks: extract
	mkdir -p build
	signoff sim $(CONFIG) $(BLOCKS) --corner typical -j 4 | tee build/blocks.log

# comparator offset and DAC element weight spread, every corner, no rows
mismatch: extract
	mkdir -p $(dir $(MISMATCH))
	signoff sim $(CONFIG) comparator_mismatch dac_mismatch --corner $(CORNERS) -j 2 --out $(MISMATCH) | tee $(MISMATCH).log

# calibration logic: reset test and cases in Icarus, and the OpenROAD flow
logic:
	mkdir -p build
	signoff sim $(CONFIG) logic --out build/logic | tee build/logic.log

flow:
	mkdir -p build
	signoff sim $(CONFIG) flow --out build/flow | tee build/flow.log

# drawn resonator core, GDS and plot
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The kit's PCell loader writes its preprocessed modules under the temporary
# folder and deletes them again, so each klayout run gets a folder of its own
# (two copies of the project building at once would otherwise race).
layout:
	mkdir -p build/tmp/layout
	TMPDIR=$(CURDIR)/build/tmp/layout klayout -zz -r layout/resonator_core.py

# Every stage testbench simulates the extracted core, with the fingers that
# Magic writes one by one merged into devices (signoff/hatvane.toml).
extract: layout
	signoff extract signoff/resonator.toml resonator_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/resonator_core.spice build/merged/resonator_core.spice

layout-plot: layout
	mkdir -p build/tmp/plot
	TMPDIR=$(CURDIR)/build/tmp/plot klayout -zz -r layout/plot.py

# the model's typical parameters, which the logic's testbench and target read
model-typical: extract
	$(PYTHON) scripts/model_typical.py

# datasheet curves at typical, on the extracted core (needs matplotlib)
plots: extract layout-plot
	$(PYTHON) scripts/plots.py

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# whole check, as CI runs it: every configuration in signoff/
# Every stiff stop, carried on from a checkpoint or run again, is listed.
check: test extract
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config; \
	    grep -rhsE "^stiff (retry|stop)" build/signoff/$$(basename $$config .toml) || echo "no stiff stop in $$config"; \
	done

# stage transient under the sign-off options against the gear reference, every corner
method-check: extract
	mkdir -p build
	signoff sim $(CONFIG) method_check --corner typical,slow_hot,slow_cold,fast_hot,fast_cold -j 5 | tee build/method_check.log

# 0 dBFS residue at exactly 10 MHz, eight sampling phases, typical
eight-phase: extract
	mkdir -p build
	signoff sim $(CONFIG) eight_phase --corner typical --out build/eight_phase | tee build/eight_phase.log

# 0 dBFS residue at 7.55 and 12.45 MHz, typical
band-edges: extract
	mkdir -p build
	signoff sim $(CONFIG) band_edges --corner typical --out build/band_edges | tee build/band_edges.log

# settled calibration oscillation with the clock running against the
# stopped clock of the ratio row, and the ratio row in one mismatch sample
oscillation-record: extract
	mkdir -p build
	signoff sim $(CONFIG) oscillation_clocked --corner typical,slow_cold,fast_hot -j 3 --out build/oscillation_record | tee build/oscillation_record.log
	signoff sim $(CONFIG) oscillation_ratio --corner typical --samples 2 --out build/oscillation_mismatch | tee -a build/oscillation_record.log

# shortest testbench of each block at the crossed corners, once, recorded;
# a testbench that fails there is recorded and the next set still runs
crossed: extract
	mkdir -p build
	-signoff sim records/crossed.toml $(CROSSED) -j 8 --out build/crossed | tee build/crossed.log
	-signoff sim $(CONFIG) $(CROSSED) --corner fast_hot --at vdd=1.14 -j 8 --out build/crossed_fast_low | tee -a build/crossed.log
	-signoff sim $(CONFIG) $(CROSSED) --corner slow_cold --at vdd=1.26 -j 8 --out build/crossed_slow_high | tee -a build/crossed.log

# model residue records at every corner: mismatch draws, band and level, long spectrum
RECORDS ?= build/records
records: extract
	mkdir -p $(dir $(RECORDS))
	signoff sim $(CONFIG) residue_record --corner $(CORNERS) -j 2 --out $(RECORDS) | tee $(RECORDS).log
	for corner in $(subst $(comma), ,$(CORNERS)); do \
	    echo "== $$corner"; cat $(RECORDS)/spec/residue_record/$$corner/command.log; \
	done | tee -a $(RECORDS).log

clean:
	rm -rf build
