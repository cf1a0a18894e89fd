v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ternary_replica_ctrl: replica_ctrl with ternary_ml_ctrl's tail and M1B, so the replica keeps tracking a ternary row} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=PREB}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=M1}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=C1}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=C2}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=C3}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=M2R}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=VG}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=VDDML}
C {iopin.sym} -400 -170 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -400 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDML}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PREB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=M1}
T {0.84/0.15 as ternary_ml_ctrl} 45 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -400 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l4 lab=C1}
C {lab_pin.sym} 300 -400 0 0 {name=l5 lab=PRE}
C {lab_pin.sym} 340 -370 0 1 {name=l6 lab=VSS}
T {0.42/0.15 as ml_ctrl} 365 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -400 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l7 lab=VDDML}
C {lab_pin.sym} 620 -400 0 0 {name=l8 lab=PREB}
C {lab_pin.sym} 660 -370 0 1 {name=l9 lab=C2}
T {0.42/0.15 as ml_ctrl} 685 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -400 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l10 lab=VDDML}
C {lab_pin.sym} 940 -400 0 0 {name=l11 lab=PREB}
C {lab_pin.sym} 980 -370 0 1 {name=l12 lab=C3}
T {0.42/0.15 as ml_ctrl} 1005 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -400 0 0 {name=MP5 W=1.8 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l13 lab=VDDML}
C {lab_pin.sym} 1260 -400 0 0 {name=l14 lab=PREB}
C {lab_pin.sym} 1300 -370 0 1 {name=l15 lab=M2R}
T {1.8/0.15 as ml_ctrl} 1325 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -240 0 0 {name=MPI W=3 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l16 lab=VDDML}
C {lab_pin.sym} -20 -240 0 0 {name=l17 lab=M1}
C {lab_pin.sym} 20 -210 0 1 {name=l18 lab=M1B}
T {3/0.15 as ternary_ml_ctrl} 45 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -240 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l19 lab=M1B}
C {lab_pin.sym} 300 -240 0 0 {name=l20 lab=M1}
C {lab_pin.sym} 340 -210 0 1 {name=l21 lab=VSS}
T {0.42/0.15 as ml_ctrl} 365 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -240 0 0 {name=MN3 W=4 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -270 0 1 {name=l22 lab=VG}
C {lab_pin.sym} 620 -240 0 0 {name=l23 lab=M1B}
C {lab_pin.sym} 660 -210 0 1 {name=l24 lab=ST}
T {4/0.15 as ternary_ml_ctrl} 685 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -240 0 0 {name=MN5 W=1.05 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -270 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 940 -240 0 0 {name=l26 lab=M1B}
C {lab_pin.sym} 980 -210 0 1 {name=l27 lab=VSS}
T {1.05/0.15 stands for the fast pull-down tail, so M1B carries a row's load} 1005 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -240 0 0 {name=MNVG W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l28 lab=VDDML}
C {lab_pin.sym} 1260 -240 0 0 {name=l29 lab=PRE}
C {lab_pin.sym} 1300 -210 0 1 {name=l30 lab=VG}
T {0.42/0.15 charges VG to VDD less a threshold, as repeated misses leave a row's VG, so SAE waits for the slowest race} 1325 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -80 0 0 {name=MPP W=0.42 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l31 lab=VDDML}
C {lab_pin.sym} -20 -80 0 0 {name=l32 lab=PREB}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=PRE}
T {0.42/0.15 PREB inverse} 45 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -80 0 0 {name=MNP W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -110 0 1 {name=l34 lab=PRE}
C {lab_pin.sym} 300 -80 0 0 {name=l35 lab=PREB}
C {lab_pin.sym} 340 -50 0 1 {name=l36 lab=VSS}
T {0.42/0.15 PREB inverse} 365 -85 0 0 0.2 0.2 {}
VG is precharged to VDD less a threshold, as repeated misses leave a row's VG, so the strobe waits for the slowest race.} -400 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 80 0 0 {name=MNST W=8 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 50 0 1 {name=l52 lab=ST}
C {lab_pin.sym} 620 80 0 0 {name=l53 lab=STG}
C {lab_pin.sym} 660 110 0 1 {name=l54 lab=VSS}
T {8/0.15 M2R stop, twice N3 so the strobe path loses little} 685 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 80 0 0 {name=MPS1 W=1.68 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 50 0 1 {name=l55 lab=VDDML}
C {lab_pin.sym} 940 80 0 0 {name=l56 lab=M2R}
C {lab_pin.sym} 980 110 0 1 {name=l57 lab=STB}
T {1.68/0.15 stop detector, trips near mid-supply with the strobe's detector, 3 fF on M2R} 1005 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 80 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 50 0 1 {name=l58 lab=STB}
C {lab_pin.sym} 1260 80 0 0 {name=l59 lab=M2R}
C {lab_pin.sym} 1300 110 0 1 {name=l60 lab=VSS}
T {0.42/0.15 stop detector} 1325 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 240 0 0 {name=MPS2 W=0.84 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l61 lab=VDDML}
C {lab_pin.sym} -20 240 0 0 {name=l62 lab=STB}
C {lab_pin.sym} 20 270 0 1 {name=l63 lab=STG}
T {0.84/0.15 holds MNST on until the detector has tripped} 45 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 240 0 0 {name=MNS2 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l64 lab=STG}
C {lab_pin.sym} 300 240 0 0 {name=l65 lab=STB}
C {lab_pin.sym} 340 270 0 1 {name=l66 lab=VSS}
T {0.84/0.15 turns MNST off} 365 235 0 0 0.2 0.2 {}
