# Accumulator from kit cells only, with the flow's own adder
export DESIGN_NICKNAME = accumulator_stock
include $(LULL_ROOT)/block/flow.mk

export VERILOG_DEFINES = -D KIT_FRONTEND
