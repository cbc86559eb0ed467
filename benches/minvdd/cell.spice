* ${COMMAND}: DC levels of ${CELL} at ${CORNER}, one instance a vector
${MODELS}
.include ${NETLIST}

* The driver sets the supply with alter before every operating point. Inputs
* at 1 and the bodies of the p devices share the supply node.
vvpwr vpwr 0 ${SUPPLY}

* ONE INSTANCE A VECTOR
${INSTANCES}

.end
