v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cam_tie0: replica compare stack, both storage gates low, never joins T} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -350 0 0 {name=p1 lab=SL}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=SLB}
C {iopin.sym} -400 -290 0 0 {name=p3 lab=T}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=B}
C {iopin.sym} -400 -230 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=MT1 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=T}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=N1}
T {1.5/0.15 as cam10t, gate tied low} 45 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 140 0 0 {name=MB1 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l4 lab=N1}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=SL}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=B}
T {1.5/0.15 as cam10t, same searchline load} 45 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 0 0 0 {name=MT2 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=T}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 340 30 0 1 {name=l9 lab=N2}
T {1.5/0.15 as cam10t, gate tied low} 365 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 140 0 0 {name=MB2 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 110 0 1 {name=l10 lab=N2}
C {lab_pin.sym} 300 140 0 0 {name=l11 lab=SLB}
C {lab_pin.sym} 340 170 0 1 {name=l12 lab=B}
T {1.5/0.15 as cam10t, same searchline load} 365 135 0 0 0.2 0.2 {}
