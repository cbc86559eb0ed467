* ${COMMAND}: operating points for the gate-voltage bisection, one gate source per instance
* MODELS
* The tt section of the kit's combined library, line by line
${MODELS}
.temp 25
.option ${OPTIONS}

* DEVICES UNDER TEST
* The gate sources are set with alter from the driver between operating points.
${DEVICES}

.end
