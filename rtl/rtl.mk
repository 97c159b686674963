# Lane logic lint, unit testbenches and reset test
.PHONY: rtl-lint rtl-test reset-test

RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BUILD   := build/rtl
RTL_UNITS   := tb_8b10b tb_prbs tb_gearbox_fifo tb_regs tb_lane_seq tb_dec8b10b_all

rtl-lint:
	verilator --lint-only -Wall --top-module lane_logic $(RTL_SOURCES)

# Each testbench must end with its PASS line
rtl-test:
	@mkdir -p $(RTL_BUILD)
	@for unit in $(RTL_UNITS); do \
	  echo "rtl-test: $$unit"; \
	  iverilog -g2012 -o $(RTL_BUILD)/$$unit tb/$$unit.sv tb/loop_standin.sv $(RTL_SOURCES) || exit 1; \
	  vvp -n $(RTL_BUILD)/$$unit | tee $(RTL_BUILD)/$$unit.log | grep -v '^\$$finish' || exit 1; \
	  grep -q "^PASS $$unit$$" $(RTL_BUILD)/$$unit.log || { echo "rtl-test: $$unit failed"; exit 1; }; \
	done

reset-test:
	@mkdir -p $(RTL_BUILD)
	@iverilog -g2012 -o $(RTL_BUILD)/tb_reset tb/tb_reset.sv $(RTL_SOURCES)
	@vvp -n $(RTL_BUILD)/tb_reset | tee $(RTL_BUILD)/tb_reset.log
	@grep -q '^reset_unknown_outputs = ' $(RTL_BUILD)/tb_reset.log || { echo "reset-test: no count printed"; exit 1; }
	@grep -q '^PASS tb_reset$$' $(RTL_BUILD)/tb_reset.log
