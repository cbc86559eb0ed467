* python3 -m lullcarry.registerfloor: sky130_fd_sc_hd__dfrtp_1 capturing 1, 0, 1 at process ss and 0 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $NETLIST
.temp 0

* The driver sets all three with alterparam and reset before every run.
.param supply=0.550000 period=1.000000e-05 ramp=1.000000e-08

* SUPPLY
vvpwr vpwr 0 {supply}

* STIMULUS
* Active clock edges start at 1, 2 and 3 periods, D moves a quarter period
* before each, and RESET_B is released at a quarter period.
vclk clk 0 pulse(0 {supply} {period} {ramp} {ramp} {period/2-ramp} {period})
vd d 0 pwl(0 0 {0.75*period} 0 {0.75*period+ramp} {supply} {1.75*period} {supply} {1.75*period+ramp} 0 {2.75*period} 0 {2.75*period+ramp} {supply})
vreset reset_b 0 pwl(0 0 {period/4} 0 {period/4+ramp} {supply})

* REGISTER UNDER TEST
xdut clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1

.end
