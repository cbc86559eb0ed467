# Accumulator from kit cells only, its adder a ripple of full adders
export DESIGN_NICKNAME = accumulator_kit
include $(LULL_ROOT)/block/flow.mk

export VERILOG_DEFINES = -D KIT_FRONTEND
export SYNTH_OPERATIONS_ARGS = -extra-map $(LULL_ROOT)/block/synth/fa_ripple_map.v
export ADDER_MAP_FILE :=
