* ${COMMAND}: drain current against one shared gate source, every instance in one sweep
.lib ${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

* GATE DRIVE
* pfet gates take the inverted sweep, so the scale is |VGS| for both polarities
vgate gate 0 0
egate_p gate_p 0 gate 0 -1

* DEVICES UNDER TEST
${DEVICES}

* SWEEP
.control
set wr_singlescale
set wr_vecnames
dc vgate 0 1.8 0.001
wrdata ${OUTPUT} ${VECTORS}
.endc

.end
