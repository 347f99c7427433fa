# meitune_ctrl on sky130hd
export DESIGN_NAME     = meitune_ctrl
export DESIGN_NICKNAME = meitune_ctrl
export PLATFORM        = sky130hd

export ROOT            := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES   = $(filter-out %/loop_logic.sv,$(wildcard $(ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(ROOT)/rtl
export SDC_FILE        = $(ROOT)/flow/meitune_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# The kit's clock gate in rtl/clock_gate.sv
export VERILOG_DEFINES = -D MEITUNE_KIT_CELLS
export SYNTH_SLANG_ARGS = --blackboxed-module sky130_fd_sc_hd__dlclkp_1

# Leave adders to ABC, since the kit's full-adder cells give long ripple chains
export ADDER_MAP_FILE :=

# Keep out the cells that the kit lists as failing its own DRC deck
export DONT_USE_CELLS += $(shell cat $(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells)

# Port buffers that the resizer can size, where its default picks a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Slow and fast corners, each repaired by the flow
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The margin keeps the met3 pins clear of the via stacks under a met4 stripe at the core's edge.
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Timing repair effort
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP  = 1
