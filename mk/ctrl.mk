# Controller benches around the model, and the trim yield

IVERILOG ?= iverilog
VVP ?= vvp

CTRL_BUILD := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/ctrl)
CTRL_RTL := rtl/trim_ctrl.sv rtl/code_source.sv rtl/natal_ladder_ctrl.sv
CTRL_MODEL := model/natal_ladder_model.sv
CTRL_FLAGS := -g2012 -Wall -Wno-timescale
CTRL_PARAMS ?= model/params
CTRL_POINTS ?= $(CTRL_PARAMS)/points.txt
CTRL_PLUSARGS ?=

.PHONY: ctrl-bench ctrl-reset-bench trim-yield

# Self-checking bench, every parameter set and a spread of dies
ctrl-bench:
	@mkdir -p $(CTRL_BUILD)
	$(IVERILOG) $(CTRL_FLAGS) -s ctrl_tb -P ctrl_tb.TARGET=$(TRIM_TARGET) -o $(CTRL_BUILD)/ctrl_tb.vvp \
	  $(CTRL_RTL) $(CTRL_MODEL) benches/ctrl/ctrl_tb.sv
	$(VVP) -n $(CTRL_BUILD)/ctrl_tb.vvp +params=$(CTRL_PARAMS) +points=$(CTRL_POINTS) $(CTRL_PLUSARGS)

# Unknown output bits after reset
ctrl-reset-bench:
	@mkdir -p $(CTRL_BUILD)
	$(IVERILOG) $(CTRL_FLAGS) -s ctrl_reset_tb -P ctrl_reset_tb.TARGET=$(TRIM_TARGET) \
	  -o $(CTRL_BUILD)/ctrl_reset_tb.vvp $(CTRL_RTL) benches/ctrl/ctrl_reset_tb.sv
	$(VVP) -n $(CTRL_BUILD)/ctrl_reset_tb.vvp

# Production trim of a die population on the model, outside CI
# The mismatch sigmas come from the sample runs of the last sign-off run, or from
# YIELD_SPREAD (--replica-sigma, --edge-sigma and --sigma-source naming their run).
YIELD_BUILD := build/ctrl/yield
YIELD_DIES ?= 2000
YIELD_SPREAD ?=

trim-yield:
	@mkdir -p $(YIELD_BUILD)
	$(IVERILOG) $(CTRL_FLAGS) -s trim_yield_tb -P trim_yield_tb.TARGET=$(TRIM_TARGET) \
	  -o $(YIELD_BUILD)/trim_yield_tb.vvp $(CTRL_RTL) $(CTRL_MODEL) benches/ctrl/trim_yield_tb.sv
	$(PYTHON) tools/trim_yield.py --image $(YIELD_BUILD)/trim_yield_tb.vvp --target $(TRIM_TARGET) \
	  --params $(CTRL_PARAMS) --dies $(YIELD_DIES) --work $(YIELD_BUILD) $(YIELD_SPREAD) \
	  --csv doc/trim_yield.csv
	$(PYTHON) tools/plot_trim_yield.py doc/trim_yield.csv doc/trim_yield.png
