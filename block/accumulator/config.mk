# Accumulator with its carry path in lull_sc cells
export DESIGN_NICKNAME = accumulator
include $(LULL_ROOT)/block/flow.mk

export SYNTH_OPERATIONS_ARGS = -extra-map $(LULL_ROOT)/block/synth/adder_map.v
export ADDER_MAP_FILE :=
