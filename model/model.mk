# Verilator model and the closed-loop logic bench
MODEL_DIR ?= build/model
MODEL_SV := model/mdl_pkg.sv model/mdl_end.sv model/mdl_lane.sv model/rivduo_model.sv
MODEL_RTL = $(sort $(wildcard rtl/*.sv))
MODEL_CPP := model/dpi.cpp model/session.h
MODEL_JOBS ?= 2
MODEL_VERILATOR := verilator --cc --exe --build -O2 -j $(MODEL_JOBS) --hierarchical --top-module rivduo_model \
	-Wno-fatal -Wno-lint -Wno-style --unroll-count 4 --x-assign fast --x-initial fast \
	-CFLAGS -std=c++17 -CFLAGS -I$(CURDIR)/model -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O1" model/model.vlt

.PHONY: model-build logic-bench

model-build: $(MODEL_DIR)/harness $(MODEL_DIR)/logic_bench

$(MODEL_DIR)/harness: $(MODEL_SV) $(MODEL_RTL) $(MODEL_CPP) model/harness.cpp model/model.vlt model/model.mk
	@mkdir -p $(MODEL_DIR)
	@echo "model-build: Verilator model and harness"
	@$(MODEL_VERILATOR) --Mdir $(MODEL_DIR)/harness.obj $(MODEL_SV) $(MODEL_RTL) model/harness.cpp model/dpi.cpp \
	  -o ../harness > $(MODEL_DIR)/harness.log 2>&1 || { tail -40 $(MODEL_DIR)/harness.log; exit 1; }

$(MODEL_DIR)/logic_bench: $(MODEL_SV) $(MODEL_RTL) $(MODEL_CPP) tb/logic_bench.cpp model/model.vlt model/model.mk
	@mkdir -p $(MODEL_DIR)
	@echo "model-build: logic bench"
	@$(MODEL_VERILATOR) --Mdir $(MODEL_DIR)/logic_bench.obj $(MODEL_SV) $(MODEL_RTL) tb/logic_bench.cpp model/dpi.cpp \
	  -o ../logic_bench > $(MODEL_DIR)/logic_bench.log 2>&1 || { tail -40 $(MODEL_DIR)/logic_bench.log; exit 1; }

# Closed-loop cases at the typical corner with planned figures, then the reset test in Icarus
logic-bench: $(MODEL_DIR)/logic_bench
	@python3 model/planned.py --corner tt_0p70_25c --out $(MODEL_DIR)/logic_params.txt
	@bash -o pipefail -c '$(MODEL_DIR)/logic_bench --params $(MODEL_DIR)/logic_params.txt | tee $(MODEL_DIR)/logic_bench.out'
	@$(MAKE) -s -f rtl/rtl.mk reset-test
