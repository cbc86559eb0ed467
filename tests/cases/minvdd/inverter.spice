* Behavioural inverter under the name of the Schmitt inverter. Y sits a fixed
* drop away from the rail that the function gives, so it lies within 10 % of
* the supply from VDD = 10 x drop up, 0.31 V for the high state here.
.subckt lull_sc__schinv_1 A VGND VNB VPB VPWR Y high_drop=0.031 low_drop=0.02
by Y VGND v = v(A,VGND) > v(VPWR,VGND)/2 ? {low_drop} : v(VPWR,VGND) - {high_drop}
.ends lull_sc__schinv_1
