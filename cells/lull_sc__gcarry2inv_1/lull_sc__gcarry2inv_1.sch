v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Group carry gate, COUT_N = !(G1 | P1&(G0 | P0&CIN))} -200 -680 0 0 0.4 0.4 {}
T {Sizing: every nFET nfet_01v8_lvt W 0.63 L 0.15, every pFET pfet_01v8 W 0.42 L 0.15, the majority gate's units.
The p to n ratio of 0.67 is the device study's sizing rule. Each network is three devices deep on its longest
path, and in subthreshold the on current of such a stack still exceeds the leakage of the opposing network by
far more than a level within 10 % of a rail needs, on every vector at tt, ss, ff, sf and fs and at 0, 25 and 85 C.
The stacks are therefore not widened. The closest case is the lone pull-down path P1, CIN, P0 at fs and 85 C.} -200 -630 0 0 0.25 0.25 {}
C {ipin.sym} -160 -440 0 0 {name=p1 lab=G1}
C {ipin.sym} -160 -410 0 0 {name=p2 lab=P1}
C {ipin.sym} -160 -380 0 0 {name=p3 lab=G0}
C {ipin.sym} -160 -350 0 0 {name=p4 lab=P0}
C {ipin.sym} -160 -320 0 0 {name=p5 lab=CIN}
C {iopin.sym} -140 -280 0 0 {name=p6 lab=VGND}
C {iopin.sym} -140 -250 0 0 {name=p7 lab=VNB}
C {iopin.sym} -140 -220 0 0 {name=p8 lab=VPB}
C {iopin.sym} -140 -190 0 0 {name=p9 lab=VPWR}
C {opin.sym} -100 -150 0 0 {name=p10 lab=COUT_N}
C {sky130_fd_pr/pfet_01v8.sym} 100 -460 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -460 0 0 {name=l1 lab=G1}
C {lab_pin.sym} 120 -490 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} 120 -430 0 1 {name=l3 lab=pu1}
C {lab_pin.sym} 120 -460 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -340 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -340 0 0 {name=l5 lab=P1}
C {lab_pin.sym} 120 -370 0 1 {name=l6 lab=pu1}
C {lab_pin.sym} 120 -310 0 1 {name=l7 lab=COUT_N}
C {lab_pin.sym} 120 -340 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -340 0 0 {name=l9 lab=P0}
C {lab_pin.sym} 320 -370 0 1 {name=l10 lab=pu1}
C {lab_pin.sym} 320 -310 0 1 {name=l11 lab=pu2}
C {lab_pin.sym} 320 -340 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 440 -340 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -340 0 0 {name=l13 lab=CIN}
C {lab_pin.sym} 460 -370 0 1 {name=l14 lab=pu1}
C {lab_pin.sym} 460 -310 0 1 {name=l15 lab=pu2}
C {lab_pin.sym} 460 -340 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 370 -220 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 350 -220 0 0 {name=l17 lab=G0}
C {lab_pin.sym} 390 -250 0 1 {name=l18 lab=pu2}
C {lab_pin.sym} 390 -190 0 1 {name=l19 lab=COUT_N}
C {lab_pin.sym} 390 -220 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -60 0 0 {name=MN1 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l21 lab=G1}
C {lab_pin.sym} 120 -90 0 1 {name=l22 lab=COUT_N}
C {lab_pin.sym} 120 -30 0 1 {name=l23 lab=VGND}
C {lab_pin.sym} 120 -60 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=MN2 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l25 lab=P1}
C {lab_pin.sym} 320 -90 0 1 {name=l26 lab=COUT_N}
C {lab_pin.sym} 320 -30 0 1 {name=l27 lab=pd1}
C {lab_pin.sym} 320 -60 0 1 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MN3 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l29 lab=G0}
C {lab_pin.sym} 320 30 0 1 {name=l30 lab=pd1}
C {lab_pin.sym} 320 90 0 1 {name=l31 lab=VGND}
C {lab_pin.sym} 320 60 0 1 {name=l32 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 60 0 0 {name=MN4 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 60 0 0 {name=l33 lab=CIN}
C {lab_pin.sym} 460 30 0 1 {name=l34 lab=pd1}
C {lab_pin.sym} 460 90 0 1 {name=l35 lab=pd2}
C {lab_pin.sym} 460 60 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 180 0 0 {name=MN5 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 180 0 0 {name=l37 lab=P0}
C {lab_pin.sym} 460 150 0 1 {name=l38 lab=pd2}
C {lab_pin.sym} 460 210 0 1 {name=l39 lab=VGND}
C {lab_pin.sym} 460 180 0 1 {name=l40 lab=VNB}
