v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver: bitline precharge and pull-down while WEN is high} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -410 0 0 {name=p2 lab=WEN}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=BLPREB}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=BL}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=BLB}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -400 0 0 {name=MP0 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=DB}
T {0.84/0.15 data inverse} 45 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -260 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l4 lab=DB}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=D}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=VSS}
T {0.42/0.15 data inverse} 45 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -400 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 300 -400 0 0 {name=l8 lab=BLPREB}
C {lab_pin.sym} 340 -370 0 1 {name=l9 lab=BL}
T {0.84/0.15 precharge 16 rows in 1 ns} 365 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -400 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -400 0 0 {name=l11 lab=BLPREB}
C {lab_pin.sym} 660 -370 0 1 {name=l12 lab=BLB}
T {0.84/0.15 precharge 16 rows in 1 ns} 685 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -160 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -190 0 1 {name=l13 lab=BL}
C {lab_pin.sym} 300 -160 0 0 {name=l14 lab=WEN}
C {lab_pin.sym} 340 -130 0 1 {name=l15 lab=X1}
T {1.5/0.15 pulls BL low for a 0, beats the cell pull-up} 365 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -20 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -50 0 1 {name=l16 lab=X1}
C {lab_pin.sym} 300 -20 0 0 {name=l17 lab=DB}
C {lab_pin.sym} 340 10 0 1 {name=l18 lab=VSS}
T {1.5/0.15 data 0} 365 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -160 0 0 {name=MN3 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -190 0 1 {name=l19 lab=BLB}
C {lab_pin.sym} 620 -160 0 0 {name=l20 lab=WEN}
C {lab_pin.sym} 660 -130 0 1 {name=l21 lab=X2}
T {1.5/0.15 pulls BLB low for a 1} 685 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -20 0 0 {name=MN4 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -50 0 1 {name=l22 lab=X2}
C {lab_pin.sym} 620 -20 0 0 {name=l23 lab=D}
C {lab_pin.sym} 660 10 0 1 {name=l24 lab=VSS}
T {1.5/0.15 data 1} 685 -25 0 0 0.2 0.2 {}
