v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -45 -60 -45 {}
L 4 -80 -15 -60 -15 {}
L 4 -80 15 -60 15 {}
L 4 -80 45 -60 45 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -47.5 -77.5 -42.5 {name=A dir=in}
B 5 -82.5 -17.5 -77.5 -12.5 {name=B dir=in}
B 5 -82.5 12.5 -77.5 17.5 {name=CIN dir=in}
B 5 -82.5 42.5 -77.5 47.5 {name=COUT_N dir=in}
B 5 17.5 77.5 22.5 82.5 {name=VGND dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VNB dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPB dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=SUM_N dir=out}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {A} -55 -51 0 0 0.15 0.15 {}
T {B} -55 -21 0 0 0.15 0.15 {}
T {CIN} -55 9 0 0 0.15 0.15 {}
T {COUT_N} -55 39 0 0 0.15 0.15 {}
T {SUM_N} 55 -6 0 1 0.15 0.15 {}
T {VPB} -25 -55 0 0 0.12 0.12 {}
T {VPWR} 15 -55 0 0 0.12 0.12 {}
T {VNB} -25 45 0 0 0.12 0.12 {}
T {VGND} 15 45 0 0 0.12 0.12 {}
