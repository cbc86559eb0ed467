* A cell without devices
.SUBCKT lulltest_empty A Y
.ENDS
