# pinclock model: the real-number loop model in Verilator (pinclock: architecture, section Model).
#   make -C model test        the loop equations' unit test (design review R1) and the smoke test
#   make -C model lint        Verilator's lint of the model's sources
# Builds go to ../build/model/ (one folder a target). No -march=native (gcc 12.2 miscompiles
# under it on some hosts).
VERILATOR ?= verilator
BUILD ?= ../build/model
TABLE ?= ../tests/cases/model_table_tt.txt
VFLAGS := --binary --timing --assert -Wno-fatal -Wno-lint -Wno-style --build-jobs 1
MODEL := pinclock_loop_pkg.sv pinclock_model.sv pinclock_checks.sv

.PHONY: test lint r1_unit smoke
test: r1_unit smoke

$(BUILD)/r1/r1_unit: pinclock_loop_pkg.sv tests/r1_unit_tb.sv
	mkdir -p $(BUILD)
	$(VERILATOR) $(VFLAGS) --top-module r1_unit_tb $^ -o r1_unit --Mdir $(BUILD)/r1 >$(BUILD)/r1.log 2>&1 || { cat $(BUILD)/r1.log; exit 1; }

$(BUILD)/smoke/smoke: $(MODEL) tests/smoke_tb.sv
	mkdir -p $(BUILD)
	$(VERILATOR) $(VFLAGS) --top-module smoke_tb $^ -o smoke --Mdir $(BUILD)/smoke >$(BUILD)/smoke.log 2>&1 || { cat $(BUILD)/smoke.log; exit 1; }

r1_unit: $(BUILD)/r1/r1_unit
	$<

smoke: $(BUILD)/smoke/smoke
	$< +table=$(TABLE)

lint:
	$(VERILATOR) --lint-only --timing -Wall -Wno-DECLFILENAME $(MODEL)
