# natal_ladder_ctrl on sky130hd

CTRL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = natal_ladder_ctrl
export DESIGN_NICKNAME = natal_ladder_ctrl
export PLATFORM = sky130hd

# Sources and the product target
TRIM_TARGET := $(shell sed -n 's/^\.param trim_target *= *\([0-9][0-9]*\).*/\1/p' $(CTRL_ROOT)/benches/trim_target.spice)
ifeq ($(TRIM_TARGET),)
$(error no trim_target in $(CTRL_ROOT)/benches/trim_target.spice)
endif

export VERILOG_FILES = $(CTRL_ROOT)/rtl/trim_ctrl.sv \
                       $(CTRL_ROOT)/rtl/code_source.sv \
                       $(CTRL_ROOT)/rtl/natal_ladder_ctrl.sv
export VERILOG_TOP_PARAMS = TARGET $(TRIM_TARGET)
export SDC_FILE = $(CTRL_ROOT)/flow/natal_ladder_ctrl.sdc

# Slow and fast corners for every repair
# The stock flow repairs the typical corner alone unless the corners are named.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Timing repair after the tree
# SDC_FILE is erased before clock tree synthesis, so the constraints travel
# under a name of their own and are read again once latencies are known.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_ROOT)/flow/post_cts.tcl
export CTRL_SDC_FILE = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export HOLD_REPAIR_GUARD = 0.05

# Corner figures after routing
export POST_FINAL_REPORT_TCL = $(CTRL_ROOT)/flow/figures.tcl

# RC rules of each corner
# The kit's rules come as min, nom and max; the slow corner takes the most RC
# and the fast corner the least. The stock extraction keeps the nominal set.
RCX_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.nom.calibre
export SLOW_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre
