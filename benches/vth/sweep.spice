* ${COMMAND}: drain current against one shared gate source, every instance in one sweep
* MODELS
* The tt section of the kit's combined library, line by line
${MODELS}
.temp 25
.option ${OPTIONS}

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
