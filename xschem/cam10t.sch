v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cam10t: 6T storage and NOR/NAND compare stack} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=WL}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=SL}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=SLB}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=T}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=B}
C {iopin.sym} -400 -230 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -400 0 0 {name=MPU1 W=0.42 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=DB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VDD}
T {0.42/0.15 pull-up, weakest so a write wins} 45 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -260 0 0 {name=MPD1 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l4 lab=D}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=DB}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=VSS}
T {0.42/0.15 pull-down, no read port to upset} 45 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -400 0 0 {name=MPU2 W=0.42 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l7 lab=DB}
C {lab_pin.sym} 300 -400 0 0 {name=l8 lab=D}
C {lab_pin.sym} 340 -370 0 1 {name=l9 lab=VDD}
T {0.42/0.15 pull-up, weakest so a write wins} 365 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -260 0 0 {name=MPD2 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -290 0 1 {name=l10 lab=DB}
C {lab_pin.sym} 300 -260 0 0 {name=l11 lab=D}
C {lab_pin.sym} 340 -230 0 1 {name=l12 lab=VSS}
T {0.42/0.15 pull-down, no read port to upset} 365 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -400 0 0 {name=MPG1 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l13 lab=BL}
C {lab_pin.sym} 620 -400 0 0 {name=l14 lab=WL}
C {lab_pin.sym} 660 -370 0 1 {name=l15 lab=D}
T {0.42/0.15 access, 2x the pull-up at sf} 685 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -260 0 0 {name=MPG2 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -290 0 1 {name=l16 lab=BLB}
C {lab_pin.sym} 620 -260 0 0 {name=l17 lab=WL}
C {lab_pin.sym} 660 -230 0 1 {name=l18 lab=DB}
T {0.42/0.15 access, 2x the pull-up at sf} 685 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=MT1 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=T}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=DB}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=N1}
T {1.5/0.15 storage side at T} 45 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 140 0 0 {name=MB1 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l22 lab=N1}
C {lab_pin.sym} -20 140 0 0 {name=l23 lab=SL}
C {lab_pin.sym} 20 170 0 1 {name=l24 lab=B}
T {1.5/0.15 search side at B, sets chain and race speed} 45 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 0 0 0 {name=MT2 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l25 lab=T}
C {lab_pin.sym} 300 0 0 0 {name=l26 lab=D}
C {lab_pin.sym} 340 30 0 1 {name=l27 lab=N2}
T {1.5/0.15 storage side at T} 365 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 140 0 0 {name=MB2 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 110 0 1 {name=l28 lab=N2}
C {lab_pin.sym} 300 140 0 0 {name=l29 lab=SLB}
C {lab_pin.sym} 340 170 0 1 {name=l30 lab=B}
T {1.5/0.15 search side at B} 365 135 0 0 0.2 0.2 {}
