v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {in_latch: static latch, transparent while GN is low} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -410 0 0 {name=p2 lab=GN}
C {opin.sym} -400 -380 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -400 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=GN}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=GNB}
T {0.84/0.15 local clock inverse} 45 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -260 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l4 lab=GNB}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=VSS}
T {0.42/0.15 local clock inverse} 45 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -330 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -360 0 1 {name=l7 lab=D}
C {lab_pin.sym} 300 -330 0 0 {name=l8 lab=GNB}
C {lab_pin.sym} 340 -300 0 1 {name=l9 lab=X}
T {0.42/0.15 pass gate} 365 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -330 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -360 0 1 {name=l10 lab=D}
C {lab_pin.sym} 620 -330 0 0 {name=l11 lab=GN}
C {lab_pin.sym} 660 -300 0 1 {name=l12 lab=X}
T {0.42/0.15 pass gate} 685 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -400 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 940 -400 0 0 {name=l14 lab=X}
C {lab_pin.sym} 980 -370 0 1 {name=l15 lab=QB}
T {0.84/0.15 storage} 1005 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -260 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -290 0 1 {name=l16 lab=QB}
C {lab_pin.sym} 940 -260 0 0 {name=l17 lab=X}
C {lab_pin.sym} 980 -230 0 1 {name=l18 lab=VSS}
T {0.42/0.15 storage} 1005 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -400 0 0 {name=MP4 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1260 -400 0 0 {name=l20 lab=QB}
C {lab_pin.sym} 1300 -370 0 1 {name=l21 lab=Q}
T {1.68/0.15 drives the next block} 1325 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -260 0 0 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -290 0 1 {name=l22 lab=Q}
C {lab_pin.sym} 1260 -260 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 1300 -230 0 1 {name=l24 lab=VSS}
T {0.84/0.15 drives the next block} 1325 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=QB}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=F1}
T {0.42/0.15 keeper} 45 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 140 0 0 {name=MP6 W=0.42 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l28 lab=F1}
C {lab_pin.sym} -20 140 0 0 {name=l29 lab=GNB}
C {lab_pin.sym} 20 170 0 1 {name=l30 lab=X}
T {0.42/0.15 keeper, off while transparent} 45 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 0 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l31 lab=X}
C {lab_pin.sym} 300 0 0 0 {name=l32 lab=GN}
C {lab_pin.sym} 340 30 0 1 {name=l33 lab=F2}
T {0.42/0.15 keeper, off while transparent} 365 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 140 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 110 0 1 {name=l34 lab=F2}
C {lab_pin.sym} 300 140 0 0 {name=l35 lab=QB}
C {lab_pin.sym} 340 170 0 1 {name=l36 lab=VSS}
T {0.42/0.15 keeper} 365 135 0 0 0.2 0.2 {}
