v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cam16t: two 6T cells X and Y on one wordline, and cam10t's compare stack with X on SL and Y on SLB} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=BLX}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=BLXB}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=BLY}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=BLYB}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=WL}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=SL}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=SLB}
C {iopin.sym} -400 -230 0 0 {name=p8 lab=T}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=B}
C {iopin.sym} -400 -170 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -400 0 0 {name=MPUX1 W=0.42 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=X}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=XB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VDD}
T {0.42/0.15 pull-up, as cam10t} 45 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -260 0 0 {name=MPDX1 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l4 lab=X}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=XB}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=VSS}
T {0.42/0.15 pull-down, as cam10t} 45 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -400 0 0 {name=MPUX2 W=0.42 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l7 lab=XB}
C {lab_pin.sym} 300 -400 0 0 {name=l8 lab=X}
C {lab_pin.sym} 340 -370 0 1 {name=l9 lab=VDD}
T {0.42/0.15 pull-up, as cam10t} 365 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -260 0 0 {name=MPDX2 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -290 0 1 {name=l10 lab=XB}
C {lab_pin.sym} 300 -260 0 0 {name=l11 lab=X}
C {lab_pin.sym} 340 -230 0 1 {name=l12 lab=VSS}
T {0.42/0.15 pull-down, as cam10t} 365 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -400 0 0 {name=MPGX1 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l13 lab=BLX}
C {lab_pin.sym} 620 -400 0 0 {name=l14 lab=WL}
C {lab_pin.sym} 660 -370 0 1 {name=l15 lab=X}
T {0.42/0.15 access, as cam10t} 685 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -260 0 0 {name=MPGX2 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -290 0 1 {name=l16 lab=BLXB}
C {lab_pin.sym} 620 -260 0 0 {name=l17 lab=WL}
C {lab_pin.sym} 660 -230 0 1 {name=l18 lab=XB}
T {0.42/0.15 access, as cam10t} 685 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -400 0 0 {name=MPUY1 W=0.42 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 940 -400 0 0 {name=l20 lab=YB}
C {lab_pin.sym} 980 -370 0 1 {name=l21 lab=VDD}
T {0.42/0.15 pull-up, as cam10t} 1005 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -260 0 0 {name=MPDY1 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -290 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 940 -260 0 0 {name=l23 lab=YB}
C {lab_pin.sym} 980 -230 0 1 {name=l24 lab=VSS}
T {0.42/0.15 pull-down, as cam10t} 1005 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -400 0 0 {name=MPUY2 W=0.42 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l25 lab=YB}
C {lab_pin.sym} 1260 -400 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 1300 -370 0 1 {name=l27 lab=VDD}
T {0.42/0.15 pull-up, as cam10t} 1325 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -260 0 0 {name=MPDY2 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -290 0 1 {name=l28 lab=YB}
C {lab_pin.sym} 1260 -260 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 1300 -230 0 1 {name=l30 lab=VSS}
T {0.42/0.15 pull-down, as cam10t} 1325 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -400 0 0 {name=MPGY1 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l31 lab=BLY}
C {lab_pin.sym} 1580 -400 0 0 {name=l32 lab=WL}
C {lab_pin.sym} 1620 -370 0 1 {name=l33 lab=Y}
T {0.42/0.15 access, as cam10t} 1645 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -260 0 0 {name=MPGY2 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -290 0 1 {name=l34 lab=BLYB}
C {lab_pin.sym} 1580 -260 0 0 {name=l35 lab=WL}
C {lab_pin.sym} 1620 -230 0 1 {name=l36 lab=YB}
T {0.42/0.15 access, as cam10t} 1645 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=MT1 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l37 lab=T}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=X}
C {lab_pin.sym} 20 30 0 1 {name=l39 lab=N1}
T {1.5/0.15 storage side at T, as cam10t} 45 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 140 0 0 {name=MB1 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l40 lab=N1}
C {lab_pin.sym} -20 140 0 0 {name=l41 lab=SL}
C {lab_pin.sym} 20 170 0 1 {name=l42 lab=B}
T {1.5/0.15 search side at B, as cam10t, so the chain and the race keep their speed} 45 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 0 0 0 {name=MT2 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l43 lab=T}
C {lab_pin.sym} 300 0 0 0 {name=l44 lab=Y}
C {lab_pin.sym} 340 30 0 1 {name=l45 lab=N2}
T {1.5/0.15 storage side at T, as cam10t} 365 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 140 0 0 {name=MB2 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 110 0 1 {name=l46 lab=N2}
C {lab_pin.sym} 300 140 0 0 {name=l47 lab=SLB}
C {lab_pin.sym} 340 170 0 1 {name=l48 lab=B}
T {1.5/0.15 search side at B, as cam10t} 365 135 0 0 0.2 0.2 {}
T {Storage nodes X and Y gate the compare stack directly, as D and DB do in cam10t, so a stored 0 is X high and Y low and a don't care leaves both low in a NOR column and both high in a NAND column. The two storage strips sit side by side, each as wide as cam10t (3.05 um), over one compare strip, so the cell is estimated at 6.1 x 6.1 um at cam10t's row pitch.} -400 300 0 0 0.25 0.25 {}
