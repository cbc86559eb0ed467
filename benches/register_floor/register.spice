* ${COMMAND}: ${CELL} capturing 1, 0, 1 at process ${PROCESS} and ${TEMP} C
${MODELS}
.include ${CELL_LIBRARY}
.temp ${TEMP}
.option ${OPTIONS}

* The driver sets all three with alterparam and reset before every run.
.param supply=${SUPPLY} period=${PERIOD} ramp=${RAMP}

* SUPPLY
vvpwr vpwr 0 {supply}

* STIMULUS
* Active clock edges start at 1, 2 and 3 periods, D moves a quarter period
* before each, and RESET_B is released at a quarter period.
vclk clk 0 pulse(0 {supply} {period} {ramp} {ramp} {period/2-ramp} {period})
vd d 0 pwl(${D_POINTS})
vreset reset_b 0 pwl(0 0 {period/4} 0 {period/4+ramp} {supply})

* REGISTER UNDER TEST
xdut ${PORTS} ${CELL}

.end
