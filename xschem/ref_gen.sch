v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_gen: REF for the 16 sense latches, by charge sharing between REF and two MOS dummies} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=PREB}
C {opin.sym} -400 -410 0 0 {name=p2 lab=REF}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=VDDML}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -400 0 0 {name=MPP W=0.42 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=PRE}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PREB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VDDML}
T {0.42/0.15 PREB inverse} 45 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -400 0 0 {name=MNP W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l4 lab=PRE}
C {lab_pin.sym} 300 -400 0 0 {name=l5 lab=PREB}
C {lab_pin.sym} 340 -370 0 1 {name=l6 lab=VSS}
T {0.42/0.15 PREB inverse} 365 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -400 0 0 {name=MPB1 W=0.42 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l7 lab=BB}
C {lab_pin.sym} 620 -400 0 0 {name=l8 lab=PRE}
C {lab_pin.sym} 660 -370 0 1 {name=l9 lab=VDDML}
T {0.42/0.15 NAND(PRE, AB): the join to H waits until the A switches are off} 685 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -400 0 0 {name=MPB2 W=0.42 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l10 lab=BB}
C {lab_pin.sym} 940 -400 0 0 {name=l11 lab=AB}
C {lab_pin.sym} 980 -370 0 1 {name=l12 lab=VDDML}
T {0.42/0.15 NAND} 1005 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -400 0 0 {name=MNB1 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l13 lab=BB}
C {lab_pin.sym} 1260 -400 0 0 {name=l14 lab=PRE}
C {lab_pin.sym} 1300 -370 0 1 {name=l15 lab=NB}
T {0.84/0.15 NAND, two in series} 1325 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -240 0 0 {name=MNB2 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l16 lab=NB}
C {lab_pin.sym} -20 -240 0 0 {name=l17 lab=AB}
C {lab_pin.sym} 20 -210 0 1 {name=l18 lab=VSS}
T {0.84/0.15 NAND, two in series} 45 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -240 0 0 {name=MPBI W=0.84 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l19 lab=B}
C {lab_pin.sym} 300 -240 0 0 {name=l20 lab=BB}
C {lab_pin.sym} 340 -210 0 1 {name=l21 lab=VDDML}
T {0.84/0.15 B, drives the D discharge} 365 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -240 0 0 {name=MNBI W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -270 0 1 {name=l22 lab=B}
C {lab_pin.sym} 620 -240 0 0 {name=l23 lab=BB}
C {lab_pin.sym} 660 -210 0 1 {name=l24 lab=VSS}
T {0.42/0.15} 685 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -240 0 0 {name=MPBD W=0.42 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -270 0 1 {name=l25 lab=BBD}
C {lab_pin.sym} 940 -240 0 0 {name=l26 lab=B}
C {lab_pin.sym} 980 -210 0 1 {name=l27 lab=VDDML}
T {0.42/0.15 BB delayed past B, so D stops discharging before it joins REF} 1005 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -240 0 0 {name=MNBD W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l28 lab=BBD}
C {lab_pin.sym} 1260 -240 0 0 {name=l29 lab=B}
C {lab_pin.sym} 1300 -210 0 1 {name=l30 lab=VSS}
T {0.42/0.15} 1325 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -80 0 0 {name=MPA1 W=0.84 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l31 lab=AB}
C {lab_pin.sym} -20 -80 0 0 {name=l32 lab=PREB}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=VDDML}
T {0.84/0.15 NAND(PREB, BBD), the A switches} 45 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -80 0 0 {name=MPA2 W=0.84 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -110 0 1 {name=l34 lab=AB}
C {lab_pin.sym} 300 -80 0 0 {name=l35 lab=BBD}
C {lab_pin.sym} 340 -50 0 1 {name=l36 lab=VDDML}
T {0.84/0.15 NAND} 365 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -80 0 0 {name=MNA1 W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -110 0 1 {name=l37 lab=AB}
C {lab_pin.sym} 620 -80 0 0 {name=l38 lab=PREB}
C {lab_pin.sym} 660 -50 0 1 {name=l39 lab=NA}
T {1.26/0.15 NAND, two in series, 8 um of switch gate} 685 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -80 0 0 {name=MNA2 W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -110 0 1 {name=l40 lab=NA}
C {lab_pin.sym} 940 -80 0 0 {name=l41 lab=BBD}
C {lab_pin.sym} 980 -50 0 1 {name=l42 lab=VSS}
T {1.26/0.15 NAND, two in series} 1005 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -80 0 0 {name=MPAI W=0.84 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -110 0 1 {name=l43 lab=A}
C {lab_pin.sym} 1260 -80 0 0 {name=l44 lab=AB}
C {lab_pin.sym} 1300 -50 0 1 {name=l45 lab=VDDML}
T {0.84/0.15 A, for the NMOS half of the D join} 1325 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 80 0 0 {name=MNAI W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l46 lab=A}
C {lab_pin.sym} -20 80 0 0 {name=l47 lab=AB}
C {lab_pin.sym} 20 110 0 1 {name=l48 lab=VSS}
T {0.42/0.15} 45 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 80 0 0 {name=MPHC W=2 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 50 0 1 {name=l49 lab=RH}
C {lab_pin.sym} 300 80 0 0 {name=l50 lab=AB}
C {lab_pin.sym} 340 110 0 1 {name=l51 lab=VDDML}
T {2/0.15 charges H to VDD while REF sits on D} 365 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 80 0 0 {name=MPHJ W=8 L=0.15 nf=2 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 50 0 1 {name=l52 lab=RH}
C {lab_pin.sym} 620 80 0 0 {name=l53 lab=BB}
C {lab_pin.sym} 660 110 0 1 {name=l54 lab=REF}
T {8/0.15 nf=2 joins H to REF in the low phase, done within the shortest low phase at ss_cold} 685 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 80 0 0 {name=MPDJ W=16 L=0.15 nf=4 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 50 0 1 {name=l55 lab=REF}
C {lab_pin.sym} 940 80 0 0 {name=l56 lab=AB}
C {lab_pin.sym} 980 110 0 1 {name=l57 lab=RD}
T {16/0.15 joins REF to D early in the high phase and keeps D on REF through the latches' kick} 1005 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 80 0 0 {name=MNDJ W=4 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 50 0 1 {name=l58 lab=RD}
C {lab_pin.sym} 1260 80 0 0 {name=l59 lab=A}
C {lab_pin.sym} 1300 110 0 1 {name=l60 lab=REF}
T {4/0.15 with MPDJ, D fills from ground quickly} 1325 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 240 0 0 {name=MNDD W=1 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l61 lab=RD}
C {lab_pin.sym} -20 240 0 0 {name=l62 lab=B}
C {lab_pin.sym} 20 270 0 1 {name=l63 lab=VSS}
T {1/0.15 empties D in the low phase} 45 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 240 0 0 {name=MCH W=17 L=1.2 nf=3 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 300 240 0 0 {name=l65 lab=RH}
C {lab_pin.sym} 340 270 0 1 {name=l66 lab=VSS}
T {17/1.2 nf=3, H: inverted over its whole swing, so its share is linear} 365 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 240 0 0 {name=MCX W=20 L=1.2 nf=4 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 620 240 0 0 {name=l68 lab=REF}
C {lab_pin.sym} 660 270 0 1 {name=l69 lab=VSS}
T {20/1.2 nf=4, REF decoupling, halves the latches' kick on REF} 685 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 240 0 0 {name=MCD W=55 L=0.24 nf=11 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 940 240 0 0 {name=l71 lab=RD}
C {lab_pin.sym} 980 270 0 1 {name=l72 lab=VSS}
T {55/0.24 nf=11, D: the sense latch input device, gate from ground, S/D low as in the decision} 1005 235 0 0 0.2 0.2 {}
T {In the low phase D is emptied and H, charged to VDD in the high phase, lifts REF to its precharge level near 0.78 VDD. Early in the high phase REF shares with D and falls by about 0.14 VDD. A and B never overlap, so no switch joins VDD or ground to REF.
D is the latch input's own device, its gate swept from ground with its source and drain low, as the inputs' are in the decision, so REF's share follows the inputs over process and temperature.
Every level is a ratio of MOS capacitances, so REF follows VDD. From any start REF settles within about ten clock cycles.} -400 500 0 0 0.25 0.25 {}
