[[corner]]
name = "tt_025C_0v55"
process = "tt"
vdd = 0.55
temp = 25

[[corner]]
name = "ff_000C_0v55"
process = "ff"
vdd = 0.55
temp = 0
