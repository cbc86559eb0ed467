* made-up load whose value the section sets
.subckt lulltest_load a b
r1 a b {corner_r}
.ends lulltest_load
