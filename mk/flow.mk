# Controller top: synthesis check and the OpenROAD flow

CTRL_SOURCES := rtl/trim_ctrl.sv rtl/code_source.sv rtl/natal_ladder_ctrl.sv
CTRL_SYNTH := build/flow/synth

.PHONY: flow synth-ctrl

# Stock flow on sky130hd, as the sign-off bench runs it
flow:
	bash flow/run.sh

# Generic synthesis of the top, failing on any latch
synth-ctrl: $(CTRL_SOURCES) benches/trim_target.spice
	@mkdir -p $(CTRL_SYNTH)
	$(YOSYS) -q -l $(CTRL_SYNTH)/synth.log -p 'read_verilog -sv $(CTRL_SOURCES); chparam -set TARGET $(TRIM_TARGET) natal_ladder_ctrl; synth -flatten -top natal_ladder_ctrl; select -assert-none t:$$*latch* t:$$_DLATCH* t:$$_SR_*; tee -q -o $(CTRL_SYNTH)/synth_stat.txt stat'
	@cells=$$(awk '$$2 == "cells" {print $$1; exit}' $(CTRL_SYNTH)/synth_stat.txt); \
	test -n "$$cells" || { echo "no cell count in $(CTRL_SYNTH)/synth_stat.txt"; exit 1; }; \
	echo "target = $(TRIM_TARGET)"; \
	echo "latches = 0"; \
	echo "cells = $$cells"
