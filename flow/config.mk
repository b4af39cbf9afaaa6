export PLATFORM = asap7
export DESIGN_NAME = hebilock_ctrl
export DESIGN_NICKNAME = hebilock_ctrl

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# the register package goes first, so that every module finds its types
export VERILOG_FILES = $(RTL_DIR)/hebilock_registers_pkg.sv \
  $(filter-out $(RTL_DIR)/hebilock_registers_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Synthesis maps to the regular cells at the slow corner. Placement, the tree and the repairs see the
# kit's fastest cells too (SLVT) at both corners, so that the repair can swap them into the fcnt
# prescaler, whose loop closes in 222 ps only on those.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(subst PLACEHOLDER,SL,$(WC_NLDM_LIB_FILES_T))
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) $(subst PLACEHOLDER,SL,$(BC_NLDM_LIB_FILES_T))
export ADDITIONAL_LEFS = $(PLATFORM_DIR)/lef/asap7sc7p5t_28_SL_1x_220121a.lef
export ADDITIONAL_GDS = $(PLATFORM_DIR)/gds/asap7sc7p5t_28_SL_220121a.gds
export FILL_CELLS = $(addsuffix R,$(FILL_CELLS_T)) $(addsuffix SL,$(FILL_CELLS_T))

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# hold is repaired 20 ps beyond zero, since the flow's mixed-corner latencies and the sign-off's
# single-corner ones differ by a few ps
export HOLD_SLACK_MARGIN = 20

# the tree's own repair is replaced by one that first adds the count clocks
export SKIP_CTS_REPAIR_TIMING = 1
export HEBILOCK_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# Run time: one site of padding on each side of every cell cut the pin access of global routing from
# 90 to 15 CPU-s. No timing- or routability-driven global placement, no repair after global routing,
# and the detailed router reuses the access points that global routing found.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export SKIP_LAST_GASP = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 10 -verbose 1
