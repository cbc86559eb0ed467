# Settings shared by the three accumulator runs. LULL_ROOT is the project's
# root and LULL_CORNER the corner whose Liberty times the flow; both come from
# the project's Makefile.

export PLATFORM = sky130hd
export DESIGN_NAME = accumulator
export VERILOG_FILES = $(LULL_ROOT)/block/rtl/accumulator.v $(LULL_ROOT)/block/rtl/event_frontend.v
export SDC_FILE = $(LULL_ROOT)/block/constraint.sdc

# LIBRARIES AT THE BLOCK'S SUPPLY
# The platform's Liberty is at 1.8 V, so it is replaced, and only cells with
# Liberty at 0.55 V can be chosen. The platform sets these with plain
# assignments after this file is read, hence the overrides.
override export LIB_FILES = $(LULL_ROOT)/views/lib/kit/sky130_fd_sc_hd__$(LULL_CORNER).lib \
    $(LULL_ROOT)/build/lib/lull_sc__$(LULL_CORNER).lib
override export MIN_BUF_CELL_AND_PORTS = sky130_fd_sc_hd__buf_1 A X
export ADDITIONAL_LEFS = $(wildcard $(LULL_ROOT)/build/lef/lull_sc__*.lef)
export ADDITIONAL_GDS = $(wildcard $(LULL_ROOT)/build/gds/lull_sc__*.gds)
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1

# Our cells are placed only where the RTL or the adder map puts them. The
# Schmitt inverter looks like a plain inverter in Liberty, so it is also
# dont_touch.
export DONT_USE_CELLS += lull_sc__majinv_1 lull_sc__suminv_1 lull_sc__gcarry2inv_1 lull_sc__schinv_1
export PRE_FLOORPLAN_TCL = $(LULL_ROOT)/block/dont_touch.tcl
export PRE_PDN_TCL = $(LULL_ROOT)/block/pdn_touch.tcl
export POST_PDN_TCL = $(LULL_ROOT)/block/dont_touch.tcl

# FLOORPLAN AND ROUTING
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export OR_SEED = 7
