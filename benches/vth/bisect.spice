* ${COMMAND}: operating points for the gate-voltage bisection, one gate source per instance
.lib ${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

* DEVICES UNDER TEST
* The gate sources are set with alter from the driver between operating points.
${DEVICES}

.end
