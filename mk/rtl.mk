# Trim controller build, tests and synthesis

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
TRIM_TARGET ?= 487

# Second target for the testbench, to show that the parameter reaches the logic
TRIM_TARGET_ALT ?= 448

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/trim_ctrl.sv
IVERILOG_FLAGS := -g2012 -Wall

.PHONY: rtl test-rtl synth-rtl rtl-target-stamp

# Images that d_cosim loads through ivlng
rtl: $(RTL_BUILD)/trim_ctrl.vvp $(RTL_BUILD)/clocked_trim_ctrl.vvp

# Rewrite the stamp only when the target changes, so images rebuild then
$(RTL_BUILD)/trim_target: rtl-target-stamp
	@mkdir -p $(@D)
	@echo $(TRIM_TARGET) | cmp -s - $@ || echo $(TRIM_TARGET) > $@

$(RTL_BUILD)/trim_ctrl.vvp: $(RTL_SOURCES) $(RTL_BUILD)/trim_target
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_ctrl -P trim_ctrl.TARGET=$(TRIM_TARGET) -o $@ $(RTL_SOURCES)

# Controller with the tester clock on the logic side, for the whole-circuit bench
$(RTL_BUILD)/clocked_trim_ctrl.vvp: $(RTL_SOURCES) benches/function/clocked_trim_ctrl.sv $(RTL_BUILD)/trim_target
	$(IVERILOG) $(IVERILOG_FLAGS) -s clocked_trim_ctrl -P clocked_trim_ctrl.TARGET=$(TRIM_TARGET) -o $@ $(RTL_SOURCES) benches/function/clocked_trim_ctrl.sv

# Testbenches
$(RTL_BUILD)/trim_ctrl_tb.vvp: $(RTL_SOURCES) tests/rtl/trim_ctrl_tb.sv $(RTL_BUILD)/trim_target
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_ctrl_tb -P trim_ctrl_tb.TARGET=$(TRIM_TARGET) -o $@ $(RTL_SOURCES) tests/rtl/trim_ctrl_tb.sv

$(RTL_BUILD)/trim_ctrl_tb_alt.vvp: $(RTL_SOURCES) tests/rtl/trim_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_ctrl_tb -P trim_ctrl_tb.TARGET=$(TRIM_TARGET_ALT) -o $@ $(RTL_SOURCES) tests/rtl/trim_ctrl_tb.sv

$(RTL_BUILD)/trim_ctrl_reset_tb.vvp: $(RTL_SOURCES) tests/rtl/trim_ctrl_reset_tb.sv $(RTL_BUILD)/trim_target
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_ctrl_reset_tb -P trim_ctrl_reset_tb.TARGET=$(TRIM_TARGET) -o $@ $(RTL_SOURCES) tests/rtl/trim_ctrl_reset_tb.sv

# Run every bench even after a failure, then fail if any did
test-rtl: $(RTL_BUILD)/trim_ctrl_tb.vvp $(RTL_BUILD)/trim_ctrl_tb_alt.vvp $(RTL_BUILD)/trim_ctrl_reset_tb.vvp
	@status=0; \
	for bench in trim_ctrl_tb trim_ctrl_tb_alt trim_ctrl_reset_tb; do \
	  echo "== $$bench"; \
	  $(VVP) -n $(RTL_BUILD)/$$bench.vvp || status=1; \
	done; \
	exit $$status

# Generic synthesis, failing on any latch
synth-rtl: $(RTL_SOURCES) $(RTL_BUILD)/trim_target
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p 'read_verilog -sv $(RTL_SOURCES); chparam -set TARGET $(TRIM_TARGET) trim_ctrl; synth -top trim_ctrl; select -assert-none t:$$*latch* t:$$_DLATCH* t:$$_SR_*; tee -q -o $(RTL_BUILD)/synth_stat.txt stat'
	@cells=$$(awk '$$2 == "cells" {print $$1; exit}' $(RTL_BUILD)/synth_stat.txt); \
	test -n "$$cells" || { echo "no cell count in $(RTL_BUILD)/synth_stat.txt"; exit 1; }; \
	echo "latches = 0"; \
	echo "cells = $$cells"
