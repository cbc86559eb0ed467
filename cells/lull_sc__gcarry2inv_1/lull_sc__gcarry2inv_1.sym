v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 -20 -90 -20 -70 {}
L 4 20 -90 20 -70 {}
L 4 -20 70 -20 90 {}
L 4 20 70 20 90 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=G1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=P1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=G0 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=P0 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CIN dir=in}
B 5 17.5 87.5 22.5 92.5 {name=VGND dir=inout}
B 5 -22.5 87.5 -17.5 92.5 {name=VNB dir=inout}
B 5 -22.5 -92.5 -17.5 -87.5 {name=VPB dir=inout}
B 5 17.5 -92.5 22.5 -87.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=COUT_N dir=out}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -85 0 0 0.2 0.2 {}
T {G1} -55 -46 0 0 0.15 0.15 {}
T {P1} -55 -26 0 0 0.15 0.15 {}
T {G0} -55 -6 0 0 0.15 0.15 {}
T {P0} -55 14 0 0 0.15 0.15 {}
T {CIN} -55 34 0 0 0.15 0.15 {}
T {COUT_N} 55 -6 0 1 0.15 0.15 {}
T {VPB} -25 -65 0 0 0.12 0.12 {}
T {VPWR} 15 -65 0 0 0.12 0.12 {}
T {VNB} -25 55 0 0 0.12 0.12 {}
T {VGND} 15 55 0 0 0.12 0.12 {}
