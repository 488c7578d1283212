# pinclock bring-up: the C routine against the logic's RTL and the real-number model in Verilator.
#   make -C sw cases     build the harness, run every case, print failures = N (exit 0 either way)
# Builds go to ../build/sw. No -march=native (gcc 12.2 miscompiles under it on some hosts).
VERILATOR ?= verilator
PYTHON ?= python3
BUILD ?= ../build/sw
ROOT := $(abspath ..)
SOURCES := $(addprefix $(ROOT)/,$(shell grep -v '^//' ../rtl/pinclock_logic.f)) \
           $(ROOT)/model/pinclock_loop_pkg.sv $(ROOT)/model/pinclock_model.sv $(ROOT)/model/pinclock_checks.sv \
           $(ROOT)/sw/bringup_top.sv
CSOURCES := $(ROOT)/sw/harness.cpp $(ROOT)/sw/pinclock_bringup.c

.PHONY: cases harness
harness: $(BUILD)/bringup

$(BUILD)/bringup: $(SOURCES) $(CSOURCES) $(ROOT)/sw/pinclock_bringup.h $(ROOT)/sw/pinclock_regs.h
	mkdir -p $(BUILD)
	$(VERILATOR) --cc --exe --build --timing --assert -Wno-fatal -Wno-lint -Wno-style --build-jobs 1 \
	  -CFLAGS -I$(ROOT)/sw --top-module bringup_top $(SOURCES) $(CSOURCES) -o bringup --Mdir $(BUILD) \
	  >$(BUILD)/build.log 2>&1 || { tail -30 $(BUILD)/build.log; exit 1; }

cases: $(BUILD)/bringup
	$(PYTHON) run_cases.py $(abspath $(BUILD)/bringup)
