* ${COMMAND}: two-bit accumulator adding ${WORD} at process ${PROCESS} and ${TEMP} C
${MODELS}
.include ${KIT_LIBRARY}
${NETLISTS}
.temp ${TEMP}
.option ${OPTIONS}

* The driver sets all three with alterparam and reset before every run.
.param supply=${SUPPLY} period=${PERIOD} ramp=${RAMP}

* SUPPLY
vvpwr vpwr 0 {supply}

* STIMULUS
* Active clock edges start at every whole period from the first, and RESET_B
* is released at a quarter period.
vclk clk 0 pulse(0 {supply} {period} {ramp} {ramp} {period/2-ramp} {period})
vreset reset_b 0 pwl(0 0 {period/4} 0 {period/4+ramp} {supply})

* FINE TIME POINTS
* Nothing is connected to this source. ngspice takes a time point at each of
* its corners, which lie close together on and just after each active clock
* edge.
vfine fine 0 pwl(${FINE_POINTS})

* ACCUMULATOR
${INSTANCES}

.end
