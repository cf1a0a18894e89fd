v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sl_driver: searchline pair, both low unless EN is high} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -410 0 0 {name=p2 lab=EN}
C {opin.sym} -400 -380 0 0 {name=p3 lab=SL}
C {opin.sym} -400 -350 0 0 {name=p4 lab=SLB}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -400 0 0 {name=MP0 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=DB}
T {0.84/0.15 data inverse} 45 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -400 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l4 lab=DB}
C {lab_pin.sym} 300 -400 0 0 {name=l5 lab=D}
C {lab_pin.sym} 340 -370 0 1 {name=l6 lab=VSS}
T {0.42/0.15 data inverse} 365 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -400 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 620 -400 0 0 {name=l8 lab=EN}
C {lab_pin.sym} 660 -370 0 1 {name=l9 lab=SA}
T {0.84/0.15 NAND2} 685 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -400 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 940 -400 0 0 {name=l11 lab=D}
C {lab_pin.sym} 980 -370 0 1 {name=l12 lab=SA}
T {0.84/0.15 NAND2} 1005 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -400 0 0 {name=MN1 W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l13 lab=SA}
C {lab_pin.sym} 1260 -400 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1300 -370 0 1 {name=l15 lab=NA}
T {1.26/0.15 NAND2, two in series} 1325 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -240 0 0 {name=MN2 W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l16 lab=NA}
C {lab_pin.sym} -20 -240 0 0 {name=l17 lab=D}
C {lab_pin.sym} 20 -210 0 1 {name=l18 lab=VSS}
T {1.26/0.15 NAND2, two in series} 45 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -240 0 0 {name=MP3 W=5 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 300 -240 0 0 {name=l20 lab=SA}
C {lab_pin.sym} 340 -210 0 1 {name=l21 lab=SL}
T {5/0.15 17 rows of extracted column, 0.25 ns at ss_cold} 365 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -240 0 0 {name=MN3 W=2.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -270 0 1 {name=l22 lab=SL}
C {lab_pin.sym} 620 -240 0 0 {name=l23 lab=SA}
C {lab_pin.sym} 660 -210 0 1 {name=l24 lab=VSS}
T {2.5/0.15 17 rows} 685 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -240 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 940 -240 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 980 -210 0 1 {name=l27 lab=SB}
T {0.84/0.15 NAND2} 1005 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -240 0 0 {name=MP5 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1260 -240 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 1300 -210 0 1 {name=l30 lab=SB}
T {0.84/0.15 NAND2} 1325 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -80 0 0 {name=MN4 W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l31 lab=SB}
C {lab_pin.sym} -20 -80 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=NB}
T {1.26/0.15 NAND2, two in series} 45 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -80 0 0 {name=MN5 W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -110 0 1 {name=l34 lab=NB}
C {lab_pin.sym} 300 -80 0 0 {name=l35 lab=DB}
C {lab_pin.sym} 340 -50 0 1 {name=l36 lab=VSS}
T {1.26/0.15 NAND2, two in series} 365 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -80 0 0 {name=MP6 W=5 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -110 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 -80 0 0 {name=l38 lab=SB}
C {lab_pin.sym} 660 -50 0 1 {name=l39 lab=SLB}
T {5/0.15 17 rows of extracted column, 0.25 ns at ss_cold} 685 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -80 0 0 {name=MN6 W=2.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -110 0 1 {name=l40 lab=SLB}
C {lab_pin.sym} 940 -80 0 0 {name=l41 lab=SB}
C {lab_pin.sym} 980 -50 0 1 {name=l42 lab=VSS}
T {2.5/0.15 17 rows} 1005 -85 0 0 0.2 0.2 {}
