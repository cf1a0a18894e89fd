v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ternary_ml_ctrl: ml_ctrl with the NOR tail and M1B sized for the ternary row's longer VG and M2} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=PREB}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=M1}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=C1}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=C2}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=C3}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=M2}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=VG}
C {opin.sym} -400 -230 0 0 {name=p8 lab=ML}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=VDDML}
C {iopin.sym} -400 -170 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -400 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDML}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PREB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=M1}
T {0.84/0.15 M1 precharge; M1B, and with it the fast pull-down on ML, holds until M1 passes the wider M1B driver's trip, and 0.42 left ML low into the next search in the shortest low phase at ss_cold} 45 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -400 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l4 lab=C1}
C {lab_pin.sym} 300 -400 0 0 {name=l5 lab=PRE}
C {lab_pin.sym} 340 -370 0 1 {name=l6 lab=VSS}
T {0.42/0.15 empties C1 in every low phase, so each search starts alike and C1 costs no refill} 365 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -400 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l7 lab=VDDML}
C {lab_pin.sym} 620 -400 0 0 {name=l8 lab=PREB}
C {lab_pin.sym} 660 -370 0 1 {name=l9 lab=C2}
T {0.42/0.15 chain node precharge} 685 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -400 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l10 lab=VDDML}
C {lab_pin.sym} 940 -400 0 0 {name=l11 lab=PREB}
C {lab_pin.sym} 980 -370 0 1 {name=l12 lab=C3}
T {0.42/0.15 chain node precharge} 1005 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -400 0 0 {name=MP5 W=1.8 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l13 lab=VDDML}
C {lab_pin.sym} 1260 -400 0 0 {name=l14 lab=PREB}
C {lab_pin.sym} 1300 -370 0 1 {name=l15 lab=M2}
T {1.8/0.15 refills a raced M2 in the shortest low phase at ss_cold} 1325 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -240 0 0 {name=MP6 W=0.6 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l16 lab=VDDML}
C {lab_pin.sym} -20 -240 0 0 {name=l17 lab=PREB}
C {lab_pin.sym} 20 -210 0 1 {name=l18 lab=ML}
T {0.6/0.15 ML precharge} 45 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -240 0 0 {name=MPI W=3 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l19 lab=VDDML}
C {lab_pin.sym} 300 -240 0 0 {name=l20 lab=M1}
C {lab_pin.sym} 340 -210 0 1 {name=l21 lab=M1B}
T {3/0.15 M1B rise into the doubled tail, the replica copies it} 365 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -240 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -270 0 1 {name=l22 lab=M1B}
C {lab_pin.sym} 620 -240 0 0 {name=l23 lab=M1}
C {lab_pin.sym} 660 -210 0 1 {name=l24 lab=VSS}
T {0.42/0.15 holds M1B low while M1 is high} 685 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -240 0 0 {name=MN3 W=4 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -270 0 1 {name=l25 lab=VG}
C {lab_pin.sym} 940 -240 0 0 {name=l26 lab=M1B}
C {lab_pin.sym} 980 -210 0 1 {name=l27 lab=VSS}
T {4/0.15 empties a charged VG early in M2's fall; VG is about 1.7 times cam_row's, and 2 um left clock to flag at 2.74 ns at ss_cold} 1005 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -240 0 0 {name=MN4 W=1.05 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l28 lab=ML}
C {lab_pin.sym} 1260 -240 0 0 {name=l29 lab=M2}
C {lab_pin.sym} 1300 -210 0 1 {name=l30 lab=X}
T {1.05/0.15 fast pull-down, off once M2 falls; a full match must reach ground before the strobe} 1325 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -80 0 0 {name=MN5 W=1.05 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l31 lab=X}
C {lab_pin.sym} -20 -80 0 0 {name=l32 lab=M1B}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=VSS}
T {1.05/0.15 own tail, VG never reaches ML} 45 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -80 0 0 {name=MPR W=2.0 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -110 0 1 {name=l34 lab=VDDML}
C {lab_pin.sym} 300 -80 0 0 {name=l35 lab=M2}
C {lab_pin.sym} 340 -50 0 1 {name=l36 lab=ML}
T {2.0/0.15 level restore, sized at fs_hot, the weakest PMOS, to lift a raced ML before the strobe} 365 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -80 0 0 {name=MPP W=0.42 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -110 0 1 {name=l37 lab=VDDML}
C {lab_pin.sym} 620 -80 0 0 {name=l38 lab=PREB}
C {lab_pin.sym} 660 -50 0 1 {name=l39 lab=PRE}
T {0.42/0.15 PREB inverse for the C1 discharge} 685 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -80 0 0 {name=MNP W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -110 0 1 {name=l40 lab=PRE}
C {lab_pin.sym} 940 -80 0 0 {name=l41 lab=PREB}
C {lab_pin.sym} 980 -50 0 1 {name=l42 lab=VSS}
T {0.42/0.15 PREB inverse} 1005 -85 0 0 0.2 0.2 {}
