# matte-bias build

IVERILOG ?= iverilog
VVP ?= vvp
IVERILOG_FLAGS := -g2012 -Wall

BUILD := build
RTL_BUILD := $(BUILD)/rtl

RTL_SOURCES := rtl/test_ctrl.sv
RTL_TOP := test_ctrl
RTL_BENCH := tests/rtl/test_ctrl_tb.sv
RTL_BENCH_TOP := test_ctrl_tb

.PHONY: all rtl main test test-python test-rtl signoff flow datasheet clean

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Everything, then the main job: the tester's procedure and the eight outputs at tt
all: rtl main

main: rtl layout
	$(SIGNOFF) sim signoff/matte_bias.toml function --corner tt

test: test-python test-rtl signoff

test-python: rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration, whole. Only a last line of SIGNOFF PASS is signed off.
signoff: rtl layout
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Compiled design for d_cosim
# ngspice's ivlng shim loads this file into libvvp, with the top module's
# ports in declaration order as the d_cosim vectors.
rtl: $(RTL_BUILD)/$(RTL_TOP).vvp

$(RTL_BUILD)/$(RTL_TOP).vvp: $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(RTL_TOP) -o $@ $(RTL_SOURCES)

# Unit bench
# The target fails on a non-zero exit from vvp and also when the closing
# line is missing, so a crash before the summary can't pass.
test-rtl: $(RTL_BUILD)/$(RTL_BENCH_TOP).vvp
	$(VVP) -n $< > $(RTL_BUILD)/$(RTL_BENCH_TOP).log 2>&1; \
	status=$$?; \
	cat $(RTL_BUILD)/$(RTL_BENCH_TOP).log; \
	test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/$(RTL_BENCH_TOP).log

$(RTL_BUILD)/$(RTL_BENCH_TOP).vvp: $(RTL_SOURCES) $(RTL_BENCH) | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(RTL_BENCH_TOP) -o $@ $(RTL_SOURCES) $(RTL_BENCH)

$(RTL_BUILD):
	mkdir -p $@

# Drawn PTAT core, always redrawn from the script and the schematic's stripe lengths
PYTHON_EXE ?= python3
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/bjt_core.py --out $(BUILD)/layout/bjt_core.gds

# test_ctrl through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) -m tools.flow

# Datasheet plots in doc/ and their figures in build/datasheet/figures.md, from
# the box at every corner and the curve benches at tt. --samples 0 leaves out
# the mismatch samples that the box's own rows would add.
DATASHEET := $(BUILD)/datasheet
DATASHEET_CORNERS := tt,ss_cold,ff_hot,ss_hot_low,ff_hot_high
datasheet: rtl layout
	$(SIGNOFF) sim signoff/matte_bias.toml box --corner $(DATASHEET_CORNERS) --samples 0 -j $$(nproc) --out $(DATASHEET)/box
	$(SIGNOFF) sim signoff/matte_bias.toml line load startup loop_ptat loop_ctat noise --corner tt --samples 0 -j $$(nproc) --out $(DATASHEET)/tt
	$(PYTHON) -m tools.datasheet --runs $(DATASHEET) --doc doc

clean:
	rm -rf $(BUILD)
