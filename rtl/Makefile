SHELL := /bin/bash
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
VERILATOR ?= verilator
BUILD ?= ../build/rtl
export TMPDIR ?= /tmp

CORE := reset_sync.sv bit_sync.sv bus_sync.sv gray_count.sv gray_sync.sv window_count.sv icp_calc.sv \
  band_search.sv band_decode.sv gain_cal.sv lock_detect.sv profile.sv spread_table.sv regs.sv sequencer.sv mash11.sv phase_ctl.sv \
  spreadclock_ctrl.sv
BENCHES := mash11_tb phase_ctl_tb ctrl_tb reset_tb gain_cal_tb gain_cal_table_tb band_search_tb lock_detect_tb profile_tb \
  sequencer_tb spread_dump_tb

.PHONY: all test reset synth lint icarus clean core

all: $(BUILD)/ctrl_cosim.vvp

icarus:
	@for tool in $(IVERILOG) $(VVP); do \
	  command -v $$tool >/dev/null || { echo "rtl: $$tool not found" >&2; exit 1; }; \
	done

# d_cosim runs the first top-level module it finds, so the cosimulation image holds one root
$(BUILD)/ctrl_cosim.vvp: ctrl_cosim.sv $(CORE) | icarus
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ctrl_cosim -o $@ $^

$(BUILD)/%.vvp: tb/%.sv $(CORE) | icarus
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $^

test: $(BENCHES:%=$(BUILD)/%.vvp) | icarus
	@set -o pipefail; failed=0; \
	for bench in $(BENCHES); do \
	  $(VVP) -n $(BUILD)/$$bench.vvp | tee $(BUILD)/$$bench.log || failed=1; \
	  grep -qx "PASS $$bench" $(BUILD)/$$bench.log || { echo "rtl: $$bench did not pass" >&2; failed=1; }; \
	done; \
	exit $$failed

reset: $(BUILD)/reset_tb.vvp | icarus
	@set -o pipefail; $(VVP) -n $< | tee $(BUILD)/reset.log
	@grep -q "^unknown_outputs = " $(BUILD)/reset.log || { echo "rtl: reset_tb printed no count" >&2; exit 1; }
	@grep -qx "PASS reset_tb" $(BUILD)/reset.log || { echo "rtl: reset_tb did not pass" >&2; exit 1; }

synth:
	@command -v $(YOSYS) >/dev/null || { echo "rtl: $(YOSYS) not found" >&2; exit 1; }
	@mkdir -p $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth.log -p 'read_slang $(CORE); synth -top spreadclock_ctrl; check -assert; stat'
	@grep -q "Build succeeded: 0 errors" $(BUILD)/synth.log || { echo "rtl: read_slang reported errors" >&2; exit 1; }
	@echo "PASS synth"

lint:
	@command -v $(VERILATOR) >/dev/null || { echo "rtl: $(VERILATOR) not found" >&2; exit 1; }
	$(VERILATOR) --lint-only -Wall --top-module spreadclock_ctrl $(CORE)
	@echo "PASS lint"

clean:
	rm -rf $(BUILD)

# the synthesised sources, for the layout flow
core:
	@echo $(CORE)
