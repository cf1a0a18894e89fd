v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_decoder: 2+2 predecode, NAND3 with WLEN, wordline inverter} -400 -720 0 0 0.4 0.4 {}
C {ipin.sym} -400 -640 0 0 {name=p1 lab=A[3:0]}
C {ipin.sym} -400 -610 0 0 {name=p2 lab=WLEN}
C {opin.sym} -400 -580 0 0 {name=p3 lab=WL[15:0]}
C {iopin.sym} -400 -550 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -600 0 0 {name=MPA[3:0] W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=A[3:0]}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=AB[3:0]}
T {0.84/0.15 address inverse} 45 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -460 0 0 {name=MNA[3:0] W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l4 lab=AB[3:0]}
C {lab_pin.sym} -20 -460 0 0 {name=l5 lab=A[3:0]}
C {lab_pin.sym} 20 -430 0 1 {name=l6 lab=VSS}
T {0.42/0.15 address inverse} 45 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -600 0 0 {name=MPL1[3:0] W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -630 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 300 -600 0 0 {name=l8 lab=A[1],A[1],AB[1],AB[1]}
C {lab_pin.sym} 340 -570 0 1 {name=l9 lab=PLB[3:0]}
T {0.84/0.15 NAND2} 365 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -600 0 0 {name=MPL2[3:0] W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -630 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -600 0 0 {name=l11 lab=A[0],AB[0],A[0],AB[0]}
C {lab_pin.sym} 660 -570 0 1 {name=l12 lab=PLB[3:0]}
T {0.84/0.15 NAND2} 685 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -460 0 0 {name=MNL1[3:0] W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -490 0 1 {name=l13 lab=PLB[3:0]}
C {lab_pin.sym} 300 -460 0 0 {name=l14 lab=A[1],A[1],AB[1],AB[1]}
C {lab_pin.sym} 340 -430 0 1 {name=l15 lab=NL[3:0]}
T {0.84/0.15 NAND2} 365 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -460 0 0 {name=MNL2[3:0] W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -490 0 1 {name=l16 lab=NL[3:0]}
C {lab_pin.sym} 620 -460 0 0 {name=l17 lab=A[0],AB[0],A[0],AB[0]}
C {lab_pin.sym} 660 -430 0 1 {name=l18 lab=VSS}
T {0.84/0.15 NAND2} 685 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -600 0 0 {name=MPL3[3:0] W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -630 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 940 -600 0 0 {name=l20 lab=PLB[3:0]}
C {lab_pin.sym} 980 -570 0 1 {name=l21 lab=PL[3:0]}
T {1.68/0.15 four NAND3 loads} 1005 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -460 0 0 {name=MNL3[3:0] W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -490 0 1 {name=l22 lab=PL[3:0]}
C {lab_pin.sym} 940 -460 0 0 {name=l23 lab=PLB[3:0]}
C {lab_pin.sym} 980 -430 0 1 {name=l24 lab=VSS}
T {0.84/0.15 four NAND3 loads} 1005 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -250 0 0 {name=MPH1[3:0] W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -280 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 300 -250 0 0 {name=l26 lab=A[3],A[3],AB[3],AB[3]}
C {lab_pin.sym} 340 -220 0 1 {name=l27 lab=PHB[3:0]}
T {0.84/0.15 NAND2} 365 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -250 0 0 {name=MPH2[3:0] W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -280 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 620 -250 0 0 {name=l29 lab=A[2],AB[2],A[2],AB[2]}
C {lab_pin.sym} 660 -220 0 1 {name=l30 lab=PHB[3:0]}
T {0.84/0.15 NAND2} 685 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -110 0 0 {name=MNH1[3:0] W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -140 0 1 {name=l31 lab=PHB[3:0]}
C {lab_pin.sym} 300 -110 0 0 {name=l32 lab=A[3],A[3],AB[3],AB[3]}
C {lab_pin.sym} 340 -80 0 1 {name=l33 lab=NH[3:0]}
T {0.84/0.15 NAND2} 365 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -110 0 0 {name=MNH2[3:0] W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -140 0 1 {name=l34 lab=NH[3:0]}
C {lab_pin.sym} 620 -110 0 0 {name=l35 lab=A[2],AB[2],A[2],AB[2]}
C {lab_pin.sym} 660 -80 0 1 {name=l36 lab=VSS}
T {0.84/0.15 NAND2} 685 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -250 0 0 {name=MPH3[3:0] W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -280 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 940 -250 0 0 {name=l38 lab=PHB[3:0]}
C {lab_pin.sym} 980 -220 0 1 {name=l39 lab=PH[3:0]}
T {1.68/0.15 four NAND3 loads} 1005 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -110 0 0 {name=MNH3[3:0] W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -140 0 1 {name=l40 lab=PH[3:0]}
C {lab_pin.sym} 940 -110 0 0 {name=l41 lab=PHB[3:0]}
C {lab_pin.sym} 980 -80 0 1 {name=l42 lab=VSS}
T {0.84/0.15 four NAND3 loads} 1005 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 100 0 0 {name=MPW1[15:0] W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l44 lab=PH[3:0]*4}
C {lab_pin.sym} 20 130 0 1 {name=l45 lab=WLB[15:0]}
T {0.84/0.15 NAND3} 45 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 100 0 0 {name=MPW2[15:0] W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 300 100 0 0 {name=l47 lab=PL[3:0],PL[3:0],PL[3:0],PL[3:0]}
C {lab_pin.sym} 340 130 0 1 {name=l48 lab=WLB[15:0]}
T {0.84/0.15 NAND3} 365 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 100 0 0 {name=MPW3[15:0] W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 620 100 0 0 {name=l50 lab=WLEN}
C {lab_pin.sym} 660 130 0 1 {name=l51 lab=WLB[15:0]}
T {0.84/0.15 NAND3} 685 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 240 0 0 {name=MNW1[15:0] W=1.2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l52 lab=WLB[15:0]}
C {lab_pin.sym} -20 240 0 0 {name=l53 lab=PH[3:0]*4}
C {lab_pin.sym} 20 270 0 1 {name=l54 lab=NW1[15:0]}
T {1.2/0.15 NAND3, three in series} 45 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 240 0 0 {name=MNW2[15:0] W=1.2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l55 lab=NW1[15:0]}
C {lab_pin.sym} 300 240 0 0 {name=l56 lab=PL[3:0],PL[3:0],PL[3:0],PL[3:0]}
C {lab_pin.sym} 340 270 0 1 {name=l57 lab=NW2[15:0]}
T {1.2/0.15 NAND3} 365 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 240 0 0 {name=MNW3[15:0] W=1.2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l58 lab=NW2[15:0]}
C {lab_pin.sym} 620 240 0 0 {name=l59 lab=WLEN}
C {lab_pin.sym} 660 270 0 1 {name=l60 lab=VSS}
T {1.2/0.15 NAND3} 685 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 100 0 0 {name=MPW4[15:0] W=2 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 70 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 940 100 0 0 {name=l62 lab=WLB[15:0]}
C {lab_pin.sym} 980 130 0 1 {name=l63 lab=WL[15:0]}
T {2/0.15 32 access gates and 70 um, 0.3 ns at ss_cold} 1005 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 240 0 0 {name=MNW4[15:0] W=1 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l64 lab=WL[15:0]}
C {lab_pin.sym} 940 240 0 0 {name=l65 lab=WLB[15:0]}
C {lab_pin.sym} 980 270 0 1 {name=l66 lab=VSS}
T {1/0.15 wordline low while idle} 1005 235 0 0 0.2 0.2 {}
