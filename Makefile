# natal-ladder build and checks

PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3
NGSPICE ?= ngspice

.PHONY: all models kit test demo clean

all: models kit rtl

# Controller target, kept once for the RTL and the benches
TRIM_TARGET := $(shell sed -n 's/^\.param trim_target *= *\([0-9][0-9]*\).*/\1/p' benches/trim_target.spice)
ifeq ($(TRIM_TARGET),)
$(error no trim_target in benches/trim_target.spice)
endif

include mk/rtl.mk
include mk/sweeps.mk
include mk/layout.mk
include mk/model.mk
include mk/ctrl.mk
include mk/flow.mk
include mk/curves.mk
include mk/report.mk

# Kit model headers for plain block benches: process alone, and the sign-off
# corners with their resistor and capacitor corners
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined
MODEL_FILES := models_global models_fet models_bjt models_diodes models_resistors models_capacitors

models: build/models/tt.spice build/models/ss.spice build/models/ff.spice build/models/ss_cold.spice build/models/ff_hot.spice

build/models/tt.spice build/models/ss.spice build/models/ff.spice:
	@mkdir -p $(@D)
	@echo "* kit models, process corner $(basename $(@F))" > $@
	@echo ".lib $(KIT_LIB) $(basename $(@F))" >> $@

build/models/ss_cold.spice: PROCESS := ss
build/models/ss_cold.spice: PASSIVES := high
build/models/ff_hot.spice: PROCESS := ff
build/models/ff_hot.spice: PASSIVES := low
build/models/ss_cold.spice build/models/ff_hot.spice:
	@mkdir -p $(@D)
	@echo "* kit models, $(PROCESS) devices with $(PASSIVES) resistors and capacitors" > $@
	@for name in MC_MM_SWITCH MC_PR_SWITCH; do echo ".param $$name=0" >> $@; done
	@for name in corner_factor process_mc_factor mismatch_factor; do echo ".param $$name=1" >> $@; done
	@echo ".include $(COMBINED)/continuous/parameters_fet_$(PROCESS).spice" >> $@
	@echo ".include $(COMBINED)/continuous/parameters_res_$(PASSIVES).spice" >> $@
	@echo ".include $(COMBINED)/continuous/parameters_cap_$(PASSIVES).spice" >> $@
	@for file in $(MODEL_FILES); do echo ".include $(COMBINED)/continuous/$$file.spice" >> $@; done
	@echo ".include $(COMBINED)/corners/$(PROCESS).spice" >> $@
	@echo ".include $(COMBINED)/corners/$(PROCESS)/specialized_cells.spice" >> $@
	@echo ".include $(COMBINED)/rescap/res_$(PASSIVES)__cap_$(PASSIVES).spice" >> $@
	@echo ".include $(COMBINED)/rescap/res_$(PASSIVES)__cap_$(PASSIVES)__lin.spice" >> $@

# Kit inverter for the benches' digital drive, taken from the PDK at build time
kit: build/kit/inv_1.spice

build/kit/inv_1.spice: $(HD_SPICE)
	@mkdir -p $(@D)
	@echo "* sky130_fd_sc_hd__inv_1 extracted from $(HD_SPICE)" > $@
	sed -n '/^\.subckt sky130_fd_sc_hd__inv_1 /,/^\.ends/p' $< >> $@
	@grep -q '^\.ends' $@ || { echo "inv_1 not found in $<"; rm -f $@; exit 1; }

# Trim at the typical corner through the controller, then the filter's response
demo: all
	signoff sim signoff/natal_ladder.toml function trim --corner tt --samples 0 --out build/demo
	@echo "replica search by the controller's rule (trim bench):"
	@grep -h "trial code\|^code = " build/demo/spec/trim/tt/command.log

# Project tests: measurements, controller, block testbenches
# Each test file runs on one worker, since the tests of a file share its build folder.
TEST_JOBS ?= 8

test: all
	$(PYTHON) -m pytest -v -n $(TEST_JOBS) --dist loadfile tests

clean:
	rm -rf build
