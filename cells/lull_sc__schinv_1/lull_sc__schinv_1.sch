v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Schmitt inverter, Y = !A with hysteresis} -200 -560 0 0 0.4 0.4 {}
T {Sizing: the stacks MN1, MN2 (nfet_01v8_lvt W 0.63) and MP1, MP2 (pfet_01v8 W 0.42) are the majority gate's
two-deep devices, so the p to n ratio is the device study's 0.67. The feedback devices MN3 and MP3 are the
narrowest the models bin (W 0.42). They lift the inner nodes n1 and p1 towards the opposite rail while Y holds,
and the schematic gives 88 to 138 mV of hysteresis over ss, sf, fs, tt, ff at 0, 25 and 85 C with both static
levels within 0.2 mV of a rail. A wider feedback device gains hysteresis that no spec row needs. L 0.15 throughout.} -200 -510 0 0 0.25 0.25 {}
C {ipin.sym} -160 -380 0 0 {name=p1 lab=A}
C {iopin.sym} -140 -280 0 0 {name=p2 lab=VGND}
C {iopin.sym} -140 -250 0 0 {name=p3 lab=VNB}
C {iopin.sym} -140 -220 0 0 {name=p4 lab=VPB}
C {iopin.sym} -140 -190 0 0 {name=p5 lab=VPWR}
C {opin.sym} -100 -150 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 100 -340 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -340 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -370 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} 120 -310 0 1 {name=l3 lab=p1}
C {lab_pin.sym} 120 -340 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -220 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -220 0 0 {name=l5 lab=A}
C {lab_pin.sym} 120 -250 0 1 {name=l6 lab=p1}
C {lab_pin.sym} 120 -190 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 120 -220 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -280 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 320 -310 0 1 {name=l10 lab=p1}
C {lab_pin.sym} 320 -250 0 1 {name=l11 lab=VGND}
C {lab_pin.sym} 320 -280 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -60 0 0 {name=MN1 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l13 lab=A}
C {lab_pin.sym} 120 -90 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 120 -30 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 120 -60 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MN2 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l17 lab=A}
C {lab_pin.sym} 120 30 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 120 90 0 1 {name=l19 lab=VGND}
C {lab_pin.sym} 120 60 0 1 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 320 -30 0 1 {name=l22 lab=VPWR}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=VNB}
