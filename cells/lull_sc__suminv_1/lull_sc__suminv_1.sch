v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Mirror sum gate, SUM_N = !(A&B&CIN | (A|B|CIN)&COUT_N)} -200 -760 0 0 0.4 0.4 {}
T {Sizing: every nFET nfet_01v8_lvt W 0.63 L 0.15, every pFET pfet_01v8 W 0.42 L 0.15, the carry gate's unit sizes.
The A B CIN stack of each network is three devices deep, against two in the carry gate. In weak inversion a third
series device costs current but hardly moves the switching threshold, so the stacks keep the unit widths, which
also fit one device column of the row template. CIN, the later input, sits next to SUM_N in both stacks.} -200 -710 0 0 0.25 0.25 {}
C {ipin.sym} -160 -500 0 0 {name=p1 lab=A}
C {ipin.sym} -160 -470 0 0 {name=p2 lab=B}
C {ipin.sym} -160 -440 0 0 {name=p3 lab=CIN}
C {ipin.sym} -160 -410 0 0 {name=p4 lab=COUT_N}
C {iopin.sym} -140 -370 0 0 {name=p5 lab=VGND}
C {iopin.sym} -140 -340 0 0 {name=p6 lab=VNB}
C {iopin.sym} -140 -310 0 0 {name=p7 lab=VPB}
C {iopin.sym} -140 -280 0 0 {name=p8 lab=VPWR}
C {opin.sym} -100 -240 0 0 {name=p9 lab=SUM_N}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -600 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -630 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} 120 -570 0 1 {name=l3 lab=p1}
C {lab_pin.sym} 120 -600 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -480 0 0 {name=l5 lab=B}
C {lab_pin.sym} 120 -510 0 1 {name=l6 lab=p1}
C {lab_pin.sym} 120 -450 0 1 {name=l7 lab=p2}
C {lab_pin.sym} 120 -480 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -360 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -360 0 0 {name=l9 lab=CIN}
C {lab_pin.sym} 120 -390 0 1 {name=l10 lab=p2}
C {lab_pin.sym} 120 -330 0 1 {name=l11 lab=SUM_N}
C {lab_pin.sym} 120 -360 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -600 0 0 {name=l13 lab=A}
C {lab_pin.sym} 320 -630 0 1 {name=l14 lab=VPWR}
C {lab_pin.sym} 320 -570 0 1 {name=l15 lab=p3}
C {lab_pin.sym} 320 -600 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 440 -600 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -600 0 0 {name=l17 lab=B}
C {lab_pin.sym} 460 -630 0 1 {name=l18 lab=VPWR}
C {lab_pin.sym} 460 -570 0 1 {name=l19 lab=p3}
C {lab_pin.sym} 460 -600 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 580 -600 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -600 0 0 {name=l21 lab=CIN}
C {lab_pin.sym} 600 -630 0 1 {name=l22 lab=VPWR}
C {lab_pin.sym} 600 -570 0 1 {name=l23 lab=p3}
C {lab_pin.sym} 600 -600 0 1 {name=l24 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 440 -480 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -480 0 0 {name=l25 lab=COUT_N}
C {lab_pin.sym} 460 -510 0 1 {name=l26 lab=p3}
C {lab_pin.sym} 460 -450 0 1 {name=l27 lab=SUM_N}
C {lab_pin.sym} 460 -480 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=MN5 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l29 lab=CIN}
C {lab_pin.sym} 120 -230 0 1 {name=l30 lab=SUM_N}
C {lab_pin.sym} 120 -170 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 120 -200 0 1 {name=l32 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -80 0 0 {name=MN6 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -80 0 0 {name=l33 lab=B}
C {lab_pin.sym} 120 -110 0 1 {name=l34 lab=n1}
C {lab_pin.sym} 120 -50 0 1 {name=l35 lab=n2}
C {lab_pin.sym} 120 -80 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 40 0 0 {name=MN7 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 40 0 0 {name=l37 lab=A}
C {lab_pin.sym} 120 10 0 1 {name=l38 lab=n2}
C {lab_pin.sym} 120 70 0 1 {name=l39 lab=VGND}
C {lab_pin.sym} 120 40 0 1 {name=l40 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -200 0 0 {name=MN4 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -200 0 0 {name=l41 lab=COUT_N}
C {lab_pin.sym} 460 -230 0 1 {name=l42 lab=SUM_N}
C {lab_pin.sym} 460 -170 0 1 {name=l43 lab=n3}
C {lab_pin.sym} 460 -200 0 1 {name=l44 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -80 0 0 {name=MN1 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -80 0 0 {name=l45 lab=A}
C {lab_pin.sym} 320 -110 0 1 {name=l46 lab=n3}
C {lab_pin.sym} 320 -50 0 1 {name=l47 lab=VGND}
C {lab_pin.sym} 320 -80 0 1 {name=l48 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -80 0 0 {name=MN2 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l49 lab=B}
C {lab_pin.sym} 460 -110 0 1 {name=l50 lab=n3}
C {lab_pin.sym} 460 -50 0 1 {name=l51 lab=VGND}
C {lab_pin.sym} 460 -80 0 1 {name=l52 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -80 0 0 {name=MN3 L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 -80 0 0 {name=l53 lab=CIN}
C {lab_pin.sym} 600 -110 0 1 {name=l54 lab=n3}
C {lab_pin.sym} 600 -50 0 1 {name=l55 lab=VGND}
C {lab_pin.sym} 600 -80 0 1 {name=l56 lab=VNB}
