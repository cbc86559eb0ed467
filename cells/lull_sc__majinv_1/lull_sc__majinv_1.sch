v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Mirror carry gate, COUT_N = !(A&B | CIN&(A|B))} -200 -560 0 0 0.4 0.4 {}
T {Sizing: every nFET nfet_01v8_lvt W 0.63 L 0.15, every pFET pfet_01v8 W 0.42 L 0.15.
Both networks are two devices deep on every path, so the inverter's ratio serves every arc.
The p to n ratio of 0.67 is the device study's sizing rule (at least 55 mV of static noise
margin at every corner and temperature). W 0.63 keeps the nFET threshold 50 mV above 0.55 V.} -200 -510 0 0 0.25 0.25 {}
C {ipin.sym} -160 -380 0 0 {name=p1 lab=A}
C {ipin.sym} -160 -350 0 0 {name=p2 lab=B}
C {ipin.sym} -160 -320 0 0 {name=p3 lab=CIN}
C {iopin.sym} -140 -280 0 0 {name=p4 lab=VGND}
C {iopin.sym} -140 -250 0 0 {name=p5 lab=VNB}
C {iopin.sym} -140 -220 0 0 {name=p6 lab=VPB}
C {iopin.sym} -140 -190 0 0 {name=p7 lab=VPWR}
C {opin.sym} -100 -150 0 0 {name=p8 lab=COUT_N}
C {sky130_fd_pr/pfet_01v8.sym} 100 -340 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -340 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -370 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} 120 -310 0 1 {name=l3 lab=p1}
C {lab_pin.sym} 120 -340 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -220 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -220 0 0 {name=l5 lab=B}
C {lab_pin.sym} 120 -250 0 1 {name=l6 lab=p1}
C {lab_pin.sym} 120 -190 0 1 {name=l7 lab=COUT_N}
C {lab_pin.sym} 120 -220 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -340 0 0 {name=l9 lab=A}
C {lab_pin.sym} 320 -370 0 1 {name=l10 lab=VPWR}
C {lab_pin.sym} 320 -310 0 1 {name=l11 lab=p2}
C {lab_pin.sym} 320 -340 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 440 -340 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -340 0 0 {name=l13 lab=B}
C {lab_pin.sym} 460 -370 0 1 {name=l14 lab=VPWR}
C {lab_pin.sym} 460 -310 0 1 {name=l15 lab=p2}
C {lab_pin.sym} 460 -340 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 370 -220 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 350 -220 0 0 {name=l17 lab=CIN}
C {lab_pin.sym} 390 -250 0 1 {name=l18 lab=p2}
C {lab_pin.sym} 390 -190 0 1 {name=l19 lab=COUT_N}
C {lab_pin.sym} 390 -220 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -60 0 0 {name=MN2 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l21 lab=B}
C {lab_pin.sym} 120 -90 0 1 {name=l22 lab=COUT_N}
C {lab_pin.sym} 120 -30 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 120 -60 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MN1 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l25 lab=A}
C {lab_pin.sym} 120 30 0 1 {name=l26 lab=n1}
C {lab_pin.sym} 120 90 0 1 {name=l27 lab=VGND}
C {lab_pin.sym} 120 60 0 1 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 370 -60 0 0 {name=MN5 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 350 -60 0 0 {name=l29 lab=CIN}
C {lab_pin.sym} 390 -90 0 1 {name=l30 lab=COUT_N}
C {lab_pin.sym} 390 -30 0 1 {name=l31 lab=n2}
C {lab_pin.sym} 390 -60 0 1 {name=l32 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MN3 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l33 lab=A}
C {lab_pin.sym} 320 30 0 1 {name=l34 lab=n2}
C {lab_pin.sym} 320 90 0 1 {name=l35 lab=VGND}
C {lab_pin.sym} 320 60 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 60 0 0 {name=MN4 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 60 0 0 {name=l37 lab=B}
C {lab_pin.sym} 460 30 0 1 {name=l38 lab=n2}
C {lab_pin.sym} 460 90 0 1 {name=l39 lab=VGND}
C {lab_pin.sym} 460 60 0 1 {name=l40 lab=VNB}
