v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {priority_encoder: lowest matching word of 16, four groups of four, then a group select} -1000 -720 0 0 0.4 0.4 {}
C {ipin.sym} -1000 -640 0 0 {name=p1 lab=MATCHB0}
C {ipin.sym} -1000 -610 0 0 {name=p2 lab=MATCHB1}
C {ipin.sym} -1000 -580 0 0 {name=p3 lab=MATCHB2}
C {ipin.sym} -1000 -550 0 0 {name=p4 lab=MATCHB3}
C {ipin.sym} -1000 -520 0 0 {name=p5 lab=MATCHB4}
C {ipin.sym} -1000 -490 0 0 {name=p6 lab=MATCHB5}
C {ipin.sym} -1000 -460 0 0 {name=p7 lab=MATCHB6}
C {ipin.sym} -1000 -430 0 0 {name=p8 lab=MATCHB7}
C {ipin.sym} -1000 -400 0 0 {name=p9 lab=MATCHB8}
C {ipin.sym} -1000 -370 0 0 {name=p10 lab=MATCHB9}
C {ipin.sym} -1000 -340 0 0 {name=p11 lab=MATCHB10}
C {ipin.sym} -1000 -310 0 0 {name=p12 lab=MATCHB11}
C {ipin.sym} -1000 -280 0 0 {name=p13 lab=MATCHB12}
C {ipin.sym} -1000 -250 0 0 {name=p14 lab=MATCHB13}
C {ipin.sym} -1000 -220 0 0 {name=p15 lab=MATCHB14}
C {ipin.sym} -1000 -190 0 0 {name=p16 lab=MATCHB15}
C {opin.sym} -1000 -160 0 0 {name=p17 lab=HIT}
C {opin.sym} -1000 -130 0 0 {name=p18 lab=ADDR0}
C {opin.sym} -1000 -100 0 0 {name=p19 lab=ADDR1}
C {opin.sym} -1000 -70 0 0 {name=p20 lab=ADDR2}
C {opin.sym} -1000 -40 0 0 {name=p21 lab=ADDR3}
C {iopin.sym} -1000 -10 0 0 {name=p22 lab=VDD}
C {iopin.sym} -1000 20 0 0 {name=p23 lab=VSS}
T {Per group of four words (one copy each): ANY, a word of the group matched. PAIR, word 2 or 3 matched. BIT1B and BIT0B, the lowest matching word of the group, active low.} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPANY0[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15 NAND4, a lone device lifts ANY into up to five gates} 40 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=MATCHB12,MATCHB8,MATCHB4,MATCHB0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ANY3,ANY2,ANY1,ANY0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPANY1[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15 NAND4} 400 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=MATCHB13,MATCHB9,MATCHB5,MATCHB1}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=ANY3,ANY2,ANY1,ANY0}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPANY2[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15 NAND4} 760 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=MATCHB14,MATCHB10,MATCHB6,MATCHB2}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=ANY3,ANY2,ANY1,ANY0}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MPANY3[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15 NAND4} 1120 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=MATCHB15,MATCHB11,MATCHB7,MATCHB3}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=ANY3,ANY2,ANY1,ANY0}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MNANY0[3:0] L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5/0.15 NAND4, four in series} 1480 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=ANY3,ANY2,ANY1,ANY0}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=MATCHB12,MATCHB8,MATCHB4,MATCHB0}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=ANYN1_3,ANYN1_2,ANYN1_1,ANYN1_0}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNANY1[3:0] L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5/0.15 NAND4} 1840 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=ANYN1_3,ANYN1_2,ANYN1_1,ANYN1_0}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=MATCHB13,MATCHB9,MATCHB5,MATCHB1}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=ANYN2_3,ANYN2_2,ANYN2_1,ANYN2_0}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MNANY2[3:0] L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5/0.15 NAND4} 2200 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=ANYN2_3,ANYN2_2,ANYN2_1,ANYN2_0}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=MATCHB14,MATCHB10,MATCHB6,MATCHB2}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=ANYN3_3,ANYN3_2,ANYN3_1,ANYN3_0}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MNANY3[3:0] L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5/0.15 NAND4} 2560 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=ANYN3_3,ANYN3_2,ANYN3_1,ANYN3_0}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=MATCHB15,MATCHB11,MATCHB7,MATCHB3}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPPAIR2[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15 NAND2, the tap's slow edge} 40 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=MATCHB14,MATCHB10,MATCHB6,MATCHB2}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=PAIR3,PAIR2,PAIR1,PAIR0}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=MPPAIR3[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15 NAND2} 400 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 340 200 0 0 {name=l38 lab=MATCHB15,MATCHB11,MATCHB7,MATCHB3}
C {lab_pin.sym} 380 230 0 1 {name=l39 lab=PAIR3,PAIR2,PAIR1,PAIR0}
C {lab_pin.sym} 380 200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNPAIR2[3:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 NAND2, two in series} 760 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 170 0 1 {name=l41 lab=PAIR3,PAIR2,PAIR1,PAIR0}
C {lab_pin.sym} 700 200 0 0 {name=l42 lab=MATCHB14,MATCHB10,MATCHB6,MATCHB2}
C {lab_pin.sym} 740 230 0 1 {name=l43 lab=PAIRN3,PAIRN2,PAIRN1,PAIRN0}
C {lab_pin.sym} 740 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MNPAIR3[3:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 NAND2} 1120 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 170 0 1 {name=l45 lab=PAIRN3,PAIRN2,PAIRN1,PAIRN0}
C {lab_pin.sym} 1060 200 0 0 {name=l46 lab=MATCHB15,MATCHB11,MATCHB7,MATCHB3}
C {lab_pin.sym} 1100 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1100 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MPFLAG1[3:0] L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.64/0.15 flag of word 1, light on the tap} 1480 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 170 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l50 lab=MATCHB13,MATCHB9,MATCHB5,MATCHB1}
C {lab_pin.sym} 1460 230 0 1 {name=l51 lab=FLAG1_3,FLAG1_2,FLAG1_1,FLAG1_0}
C {lab_pin.sym} 1460 200 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNFLAG1[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 flag of word 1} 1840 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 170 0 1 {name=l53 lab=FLAG1_3,FLAG1_2,FLAG1_1,FLAG1_0}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=MATCHB13,MATCHB9,MATCHB5,MATCHB1}
C {lab_pin.sym} 1820 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 200 0 0 {name=MPFLAG3[3:0] L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.64/0.15 flag of word 3} 2200 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 2180 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2140 200 0 0 {name=l58 lab=MATCHB15,MATCHB11,MATCHB7,MATCHB3}
C {lab_pin.sym} 2180 230 0 1 {name=l59 lab=FLAG3_3,FLAG3_2,FLAG3_1,FLAG3_0}
C {lab_pin.sym} 2180 200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 200 0 0 {name=MNFLAG3[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 flag of word 3} 2560 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 170 0 1 {name=l61 lab=FLAG3_3,FLAG3_2,FLAG3_1,FLAG3_0}
C {lab_pin.sym} 2500 200 0 0 {name=l62 lab=MATCHB15,MATCHB11,MATCHB7,MATCHB3}
C {lab_pin.sym} 2540 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2540 200 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPBIT1A[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15 NAND3 of words 0 and 1 idle with PAIR, rises on the ADDR1 path} 40 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=MATCHB12,MATCHB8,MATCHB4,MATCHB0}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=BIT1B3,BIT1B2,BIT1B1,BIT1B0}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=MPBIT1B[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15 NAND3} 400 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 340 400 0 0 {name=l70 lab=MATCHB13,MATCHB9,MATCHB5,MATCHB1}
C {lab_pin.sym} 380 430 0 1 {name=l71 lab=BIT1B3,BIT1B2,BIT1B1,BIT1B0}
C {lab_pin.sym} 380 400 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MPBIT1C[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15 NAND3} 760 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 370 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 700 400 0 0 {name=l74 lab=PAIR3,PAIR2,PAIR1,PAIR0}
C {lab_pin.sym} 740 430 0 1 {name=l75 lab=BIT1B3,BIT1B2,BIT1B1,BIT1B0}
C {lab_pin.sym} 740 400 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=MNBIT1A[3:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 NAND3, three in series} 1120 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 370 0 1 {name=l77 lab=BIT1B3,BIT1B2,BIT1B1,BIT1B0}
C {lab_pin.sym} 1060 400 0 0 {name=l78 lab=MATCHB12,MATCHB8,MATCHB4,MATCHB0}
C {lab_pin.sym} 1100 430 0 1 {name=l79 lab=BIT1N1_3,BIT1N1_2,BIT1N1_1,BIT1N1_0}
C {lab_pin.sym} 1100 400 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=MNBIT1B[3:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 NAND3} 1480 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 370 0 1 {name=l81 lab=BIT1N1_3,BIT1N1_2,BIT1N1_1,BIT1N1_0}
C {lab_pin.sym} 1420 400 0 0 {name=l82 lab=MATCHB13,MATCHB9,MATCHB5,MATCHB1}
C {lab_pin.sym} 1460 430 0 1 {name=l83 lab=BIT1N2_3,BIT1N2_2,BIT1N2_1,BIT1N2_0}
C {lab_pin.sym} 1460 400 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNBIT1C[3:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 NAND3} 1840 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 370 0 1 {name=l85 lab=BIT1N2_3,BIT1N2_2,BIT1N2_1,BIT1N2_0}
C {lab_pin.sym} 1780 400 0 0 {name=l86 lab=PAIR3,PAIR2,PAIR1,PAIR0}
C {lab_pin.sym} 1820 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 400 0 0 {name=MPBIT0A[3:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15 word 0 matched} 2200 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 2180 370 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2140 400 0 0 {name=l90 lab=MATCHB12,MATCHB8,MATCHB4,MATCHB0}
C {lab_pin.sym} 2180 430 0 1 {name=l91 lab=BIT0B3,BIT0B2,BIT0B1,BIT0B0}
C {lab_pin.sym} 2180 400 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2520 400 0 0 {name=MPBIT0B[3:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.26/0.15 two in series} 2560 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 370 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2500 400 0 0 {name=l94 lab=FLAG1_3,FLAG1_2,FLAG1_1,FLAG1_0}
C {lab_pin.sym} 2540 430 0 1 {name=l95 lab=BIT0P3,BIT0P2,BIT0P1,BIT0P0}
C {lab_pin.sym} 2540 400 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPBIT0C[3:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.26/0.15 two in series} 40 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=BIT0P3,BIT0P2,BIT0P1,BIT0P0}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=MATCHB14,MATCHB10,MATCHB6,MATCHB2}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=BIT0B3,BIT0B2,BIT0B1,BIT0B0}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=MPBIT0D[3:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.26/0.15 two in series} 400 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 570 0 1 {name=l101 lab=BIT0P3,BIT0P2,BIT0P1,BIT0P0}
C {lab_pin.sym} 340 600 0 0 {name=l102 lab=FLAG3_3,FLAG3_2,FLAG3_1,FLAG3_0}
C {lab_pin.sym} 380 630 0 1 {name=l103 lab=BIT0B3,BIT0B2,BIT0B1,BIT0B0}
C {lab_pin.sym} 380 600 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MNBIT0A[3:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 word 0 idle, and word 1 matched or word 2 idle and word 3 matched} 760 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 570 0 1 {name=l105 lab=BIT0B3,BIT0B2,BIT0B1,BIT0B0}
C {lab_pin.sym} 700 600 0 0 {name=l106 lab=MATCHB12,MATCHB8,MATCHB4,MATCHB0}
C {lab_pin.sym} 740 630 0 1 {name=l107 lab=BIT0N1_3,BIT0N1_2,BIT0N1_1,BIT0N1_0}
C {lab_pin.sym} 740 600 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=MNBIT0B[3:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 1120 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 570 0 1 {name=l109 lab=BIT0N1_3,BIT0N1_2,BIT0N1_1,BIT0N1_0}
C {lab_pin.sym} 1060 600 0 0 {name=l110 lab=FLAG1_3,FLAG1_2,FLAG1_1,FLAG1_0}
C {lab_pin.sym} 1100 630 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1100 600 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MNBIT0C[3:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/0.15 three in series} 1480 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 570 0 1 {name=l113 lab=BIT0N1_3,BIT0N1_2,BIT0N1_1,BIT0N1_0}
C {lab_pin.sym} 1420 600 0 0 {name=l114 lab=MATCHB14,MATCHB10,MATCHB6,MATCHB2}
C {lab_pin.sym} 1460 630 0 1 {name=l115 lab=BIT0N2_3,BIT0N2_2,BIT0N2_1,BIT0N2_0}
C {lab_pin.sym} 1460 600 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNBIT0D[3:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/0.15 three in series} 1840 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 570 0 1 {name=l117 lab=BIT0N2_3,BIT0N2_2,BIT0N2_1,BIT0N2_0}
C {lab_pin.sym} 1780 600 0 0 {name=l118 lab=FLAG3_3,FLAG3_2,FLAG3_1,FLAG3_0}
C {lab_pin.sym} 1820 630 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l120 lab=VSS}
T {Group select: HIT and the group address ADDR3 and ADDR2, then the lowest matching group's BIT1B and BIT0B onto ADDR1 and ADDR0. LOWER and UPPER give that bit for groups 0 and 1 and for groups 2 and 3, and SKIP01 picks UPPER.} 0 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPNONE01A L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2/0.15 NOR2, two in series, HIT and ADDR3} 40 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=ANY0}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=NONE01P}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1000 0 0 {name=MPNONE01B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2/0.15 NOR2} 400 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 970 0 1 {name=l125 lab=NONE01P}
C {lab_pin.sym} 340 1000 0 0 {name=l126 lab=ANY1}
C {lab_pin.sym} 380 1030 0 1 {name=l127 lab=NONE01}
C {lab_pin.sym} 380 1000 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MNNONE01A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 NOR2} 760 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 970 0 1 {name=l129 lab=NONE01}
C {lab_pin.sym} 700 1000 0 0 {name=l130 lab=ANY0}
C {lab_pin.sym} 740 1030 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 740 1000 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1000 0 0 {name=MNNONE01B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 NOR2} 1120 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 970 0 1 {name=l133 lab=NONE01}
C {lab_pin.sym} 1060 1000 0 0 {name=l134 lab=ANY1}
C {lab_pin.sym} 1100 1030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1100 1000 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1000 0 0 {name=MPSKIPA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2/0.15 NOR2, the same as NONE01, which was too slow with all six loads} 1480 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 970 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1420 1000 0 0 {name=l138 lab=ANY0}
C {lab_pin.sym} 1460 1030 0 1 {name=l139 lab=SKIPP}
C {lab_pin.sym} 1460 1000 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MPSKIPB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2/0.15 NOR2} 1840 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 970 0 1 {name=l141 lab=SKIPP}
C {lab_pin.sym} 1780 1000 0 0 {name=l142 lab=ANY1}
C {lab_pin.sym} 1820 1030 0 1 {name=l143 lab=SKIP01}
C {lab_pin.sym} 1820 1000 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1000 0 0 {name=MNSKIPA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 NOR2} 2200 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 2180 970 0 1 {name=l145 lab=SKIP01}
C {lab_pin.sym} 2140 1000 0 0 {name=l146 lab=ANY0}
C {lab_pin.sym} 2180 1030 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2180 1000 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1000 0 0 {name=MNSKIPB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 NOR2} 2560 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 970 0 1 {name=l149 lab=SKIP01}
C {lab_pin.sym} 2500 1000 0 0 {name=l150 lab=ANY1}
C {lab_pin.sym} 2540 1030 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2540 1000 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPNONE23A L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.26/0.15 NOR2, two in series, HIT alone} 40 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l154 lab=ANY2}
C {lab_pin.sym} 20 1230 0 1 {name=l155 lab=NONE23P}
C {lab_pin.sym} 20 1200 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1200 0 0 {name=MPNONE23B L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.26/0.15 NOR2} 400 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 1170 0 1 {name=l157 lab=NONE23P}
C {lab_pin.sym} 340 1200 0 0 {name=l158 lab=ANY3}
C {lab_pin.sym} 380 1230 0 1 {name=l159 lab=NONE23}
C {lab_pin.sym} 380 1200 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=MNNONE23A L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15 NOR2} 760 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1170 0 1 {name=l161 lab=NONE23}
C {lab_pin.sym} 700 1200 0 0 {name=l162 lab=ANY2}
C {lab_pin.sym} 740 1230 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=MNNONE23B L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15 NOR2} 1120 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1170 0 1 {name=l165 lab=NONE23}
C {lab_pin.sym} 1060 1200 0 0 {name=l166 lab=ANY3}
C {lab_pin.sym} 1100 1230 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1100 1200 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=MPHITA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 output NAND2, 10 fF and 40 um of wire} 1480 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 1170 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1420 1200 0 0 {name=l170 lab=NONE01}
C {lab_pin.sym} 1460 1230 0 1 {name=l171 lab=HIT}
C {lab_pin.sym} 1460 1200 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MPHITB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 output NAND2} 1840 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1170 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1780 1200 0 0 {name=l174 lab=NONE23}
C {lab_pin.sym} 1820 1230 0 1 {name=l175 lab=HIT}
C {lab_pin.sym} 1820 1200 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1200 0 0 {name=MNHITA L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.68/0.15 output NAND2, two in series} 2200 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 2180 1170 0 1 {name=l177 lab=HIT}
C {lab_pin.sym} 2140 1200 0 0 {name=l178 lab=NONE01}
C {lab_pin.sym} 2180 1230 0 1 {name=l179 lab=HITN}
C {lab_pin.sym} 2180 1200 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1200 0 0 {name=MNHITB L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.68/0.15 output NAND2} 2560 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1170 0 1 {name=l181 lab=HITN}
C {lab_pin.sym} 2500 1200 0 0 {name=l182 lab=NONE23}
C {lab_pin.sym} 2540 1230 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2540 1200 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPNONE0 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.64/0.15 group 0 idle} 40 1435 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l186 lab=ANY0}
C {lab_pin.sym} 20 1430 0 1 {name=l187 lab=NONE0}
C {lab_pin.sym} 20 1400 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 1400 0 0 {name=MNNONE0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 group 0 idle} 400 1435 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 1370 0 1 {name=l189 lab=NONE0}
C {lab_pin.sym} 340 1400 0 0 {name=l190 lab=ANY0}
C {lab_pin.sym} 380 1430 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 380 1400 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=MPNONE2 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.64/0.15 group 2 idle} 760 1435 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1370 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 700 1400 0 0 {name=l194 lab=ANY2}
C {lab_pin.sym} 740 1430 0 1 {name=l195 lab=NONE2}
C {lab_pin.sym} 740 1400 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1400 0 0 {name=MNNONE2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15 group 2 idle} 1120 1435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1370 0 1 {name=l197 lab=NONE2}
C {lab_pin.sym} 1060 1400 0 0 {name=l198 lab=ANY2}
C {lab_pin.sym} 1100 1430 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1100 1400 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1400 0 0 {name=MPADDR3A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15 groups 0 and 1 idle and group 2 or 3 matched} 1480 1435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 1370 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1420 1400 0 0 {name=l202 lab=NONE01}
C {lab_pin.sym} 1460 1430 0 1 {name=l203 lab=ADDR3B}
C {lab_pin.sym} 1460 1400 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MPADDR3B L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 two in series} 1840 1435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1370 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1780 1400 0 0 {name=l206 lab=ANY2}
C {lab_pin.sym} 1820 1430 0 1 {name=l207 lab=ADDR3P}
C {lab_pin.sym} 1820 1400 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1400 0 0 {name=MPADDR3C L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 two in series} 2200 1435 0 0 0.15 0.15 {}
C {lab_pin.sym} 2180 1370 0 1 {name=l209 lab=ADDR3P}
C {lab_pin.sym} 2140 1400 0 0 {name=l210 lab=ANY3}
C {lab_pin.sym} 2180 1430 0 1 {name=l211 lab=ADDR3B}
C {lab_pin.sym} 2180 1400 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1400 0 0 {name=MNADDR3A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 2560 1435 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1370 0 1 {name=l213 lab=ADDR3B}
C {lab_pin.sym} 2500 1400 0 0 {name=l214 lab=NONE01}
C {lab_pin.sym} 2540 1430 0 1 {name=l215 lab=ADDR3N}
C {lab_pin.sym} 2540 1400 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNADDR3B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 40 1635 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 1 {name=l217 lab=ADDR3N}
C {lab_pin.sym} -20 1600 0 0 {name=l218 lab=ANY2}
C {lab_pin.sym} 20 1630 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1600 0 0 {name=MNADDR3C L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 400 1635 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 1570 0 1 {name=l221 lab=ADDR3N}
C {lab_pin.sym} 340 1600 0 0 {name=l222 lab=ANY3}
C {lab_pin.sym} 380 1630 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 380 1600 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=MPADDR2A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15 group 0 idle and group 1 matched, or groups 0 and 2 idle and group 3 matched} 760 1635 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1570 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 700 1600 0 0 {name=l226 lab=NONE0}
C {lab_pin.sym} 740 1630 0 1 {name=l227 lab=ADDR2B}
C {lab_pin.sym} 740 1600 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1600 0 0 {name=MPADDR2B L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 two in series} 1120 1635 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1570 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 1060 1600 0 0 {name=l230 lab=ANY1}
C {lab_pin.sym} 1100 1630 0 1 {name=l231 lab=ADDR2P}
C {lab_pin.sym} 1100 1600 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1600 0 0 {name=MPADDR2C L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 two in series} 1480 1635 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 1570 0 1 {name=l233 lab=ADDR2P}
C {lab_pin.sym} 1420 1600 0 0 {name=l234 lab=NONE2}
C {lab_pin.sym} 1460 1630 0 1 {name=l235 lab=ADDR2B}
C {lab_pin.sym} 1460 1600 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MPADDR2D L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 two in series} 1840 1635 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1570 0 1 {name=l237 lab=ADDR2P}
C {lab_pin.sym} 1780 1600 0 0 {name=l238 lab=ANY3}
C {lab_pin.sym} 1820 1630 0 1 {name=l239 lab=ADDR2B}
C {lab_pin.sym} 1820 1600 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1600 0 0 {name=MNADDR2A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 2200 1635 0 0 0.15 0.15 {}
C {lab_pin.sym} 2180 1570 0 1 {name=l241 lab=ADDR2B}
C {lab_pin.sym} 2140 1600 0 0 {name=l242 lab=NONE0}
C {lab_pin.sym} 2180 1630 0 1 {name=l243 lab=ADDR2N1}
C {lab_pin.sym} 2180 1600 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1600 0 0 {name=MNADDR2B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 2560 1635 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1570 0 1 {name=l245 lab=ADDR2N1}
C {lab_pin.sym} 2500 1600 0 0 {name=l246 lab=ANY1}
C {lab_pin.sym} 2540 1630 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2540 1600 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNADDR2C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/0.15 three in series} 40 1835 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 1 {name=l249 lab=ADDR2N1}
C {lab_pin.sym} -20 1800 0 0 {name=l250 lab=NONE2}
C {lab_pin.sym} 20 1830 0 1 {name=l251 lab=ADDR2N2}
C {lab_pin.sym} 20 1800 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1800 0 0 {name=MNADDR2D L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/0.15 three in series} 400 1835 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 1770 0 1 {name=l253 lab=ADDR2N2}
C {lab_pin.sym} 340 1800 0 0 {name=l254 lab=ANY3}
C {lab_pin.sym} 380 1830 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 380 1800 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 1800 0 0 {name=MPLOWA[1:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15 group 0 gives the bit, or group 0 idle and group 1 gives it} 760 1835 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1770 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 700 1800 0 0 {name=l258 lab=BIT1B0,BIT0B0}
C {lab_pin.sym} 740 1830 0 1 {name=l259 lab=LOWER1,LOWER0}
C {lab_pin.sym} 740 1800 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1800 0 0 {name=MPLOWB[1:0] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 two in series} 1120 1835 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1770 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 1060 1800 0 0 {name=l262 lab=ANY0}
C {lab_pin.sym} 1100 1830 0 1 {name=l263 lab=LOWP1,LOWP0}
C {lab_pin.sym} 1100 1800 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1800 0 0 {name=MPLOWC[1:0] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 two in series} 1480 1835 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 1770 0 1 {name=l265 lab=LOWP1,LOWP0}
C {lab_pin.sym} 1420 1800 0 0 {name=l266 lab=BIT1B1,BIT0B1}
C {lab_pin.sym} 1460 1830 0 1 {name=l267 lab=LOWER1,LOWER0}
C {lab_pin.sym} 1460 1800 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MNLOWA[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 1840 1835 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1770 0 1 {name=l269 lab=LOWER1,LOWER0}
C {lab_pin.sym} 1780 1800 0 0 {name=l270 lab=BIT1B0,BIT0B0}
C {lab_pin.sym} 1820 1830 0 1 {name=l271 lab=LOWN1,LOWN0}
C {lab_pin.sym} 1820 1800 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1800 0 0 {name=MNLOWB[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 2200 1835 0 0 0.15 0.15 {}
C {lab_pin.sym} 2180 1770 0 1 {name=l273 lab=LOWN1,LOWN0}
C {lab_pin.sym} 2140 1800 0 0 {name=l274 lab=ANY0}
C {lab_pin.sym} 2180 1830 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 2180 1800 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1800 0 0 {name=MNLOWC[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 2560 1835 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1770 0 1 {name=l277 lab=LOWN1,LOWN0}
C {lab_pin.sym} 2500 1800 0 0 {name=l278 lab=BIT1B1,BIT0B1}
C {lab_pin.sym} 2540 1830 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2540 1800 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPUPA[1:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15 the same for groups 2 and 3} 40 2035 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1970 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l282 lab=BIT1B2,BIT0B2}
C {lab_pin.sym} 20 2030 0 1 {name=l283 lab=UPPER1,UPPER0}
C {lab_pin.sym} 20 2000 0 1 {name=l284 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 2000 0 0 {name=MPUPB[1:0] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 two in series} 400 2035 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 1970 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 340 2000 0 0 {name=l286 lab=ANY2}
C {lab_pin.sym} 380 2030 0 1 {name=l287 lab=UPP1,UPP0}
C {lab_pin.sym} 380 2000 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 2000 0 0 {name=MPUPC[1:0] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 two in series} 760 2035 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1970 0 1 {name=l289 lab=UPP1,UPP0}
C {lab_pin.sym} 700 2000 0 0 {name=l290 lab=BIT1B3,BIT0B3}
C {lab_pin.sym} 740 2030 0 1 {name=l291 lab=UPPER1,UPPER0}
C {lab_pin.sym} 740 2000 0 1 {name=l292 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2000 0 0 {name=MNUPA[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 1120 2035 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1970 0 1 {name=l293 lab=UPPER1,UPPER0}
C {lab_pin.sym} 1060 2000 0 0 {name=l294 lab=BIT1B2,BIT0B2}
C {lab_pin.sym} 1100 2030 0 1 {name=l295 lab=UPN1,UPN0}
C {lab_pin.sym} 1100 2000 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2000 0 0 {name=MNUPB[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 1480 2035 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 1970 0 1 {name=l297 lab=UPN1,UPN0}
C {lab_pin.sym} 1420 2000 0 0 {name=l298 lab=ANY2}
C {lab_pin.sym} 1460 2030 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 1460 2000 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MNUPC[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 1840 2035 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1970 0 1 {name=l301 lab=UPN1,UPN0}
C {lab_pin.sym} 1780 2000 0 0 {name=l302 lab=BIT1B3,BIT0B3}
C {lab_pin.sym} 1820 2030 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1820 2000 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2000 0 0 {name=MPSELA[1:0] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 LOWER, or SKIP01 and UPPER, two in series} 2200 2035 0 0 0.15 0.15 {}
C {lab_pin.sym} 2180 1970 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 2140 2000 0 0 {name=l306 lab=LOWER1,LOWER0}
C {lab_pin.sym} 2180 2030 0 1 {name=l307 lab=SELP1,SELP0}
C {lab_pin.sym} 2180 2000 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2520 2000 0 0 {name=MPSELB[1:0] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 two in series} 2560 2035 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1970 0 1 {name=l309 lab=SELP1,SELP0}
C {lab_pin.sym} 2500 2000 0 0 {name=l310 lab=SKIP01}
C {lab_pin.sym} 2540 2030 0 1 {name=l311 lab=ADDRB1,ADDRB0}
C {lab_pin.sym} 2540 2000 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPSELC[1:0] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.68/0.15 two in series} 40 2235 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2170 0 1 {name=l313 lab=SELP1,SELP0}
C {lab_pin.sym} -20 2200 0 0 {name=l314 lab=UPPER1,UPPER0}
C {lab_pin.sym} 20 2230 0 1 {name=l315 lab=ADDRB1,ADDRB0}
C {lab_pin.sym} 20 2200 0 1 {name=l316 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 2200 0 0 {name=MNSELA[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 LOWER alone} 400 2235 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 2170 0 1 {name=l317 lab=ADDRB1,ADDRB0}
C {lab_pin.sym} 340 2200 0 0 {name=l318 lab=LOWER1,LOWER0}
C {lab_pin.sym} 380 2230 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 380 2200 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=MNSELB[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 760 2235 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 2170 0 1 {name=l321 lab=ADDRB1,ADDRB0}
C {lab_pin.sym} 700 2200 0 0 {name=l322 lab=SKIP01}
C {lab_pin.sym} 740 2230 0 1 {name=l323 lab=SELN1,SELN0}
C {lab_pin.sym} 740 2200 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2200 0 0 {name=MNSELC[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15 two in series} 1120 2235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 2170 0 1 {name=l325 lab=SELN1,SELN0}
C {lab_pin.sym} 1060 2200 0 0 {name=l326 lab=UPPER1,UPPER0}
C {lab_pin.sym} 1100 2230 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 1100 2200 0 1 {name=l328 lab=VSS}
T {Output inverters} 0 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPOUT[3:0] L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2.5/0.15 output, 10 fF and 40 um of wire, 0.13 ns at ss_cold} 40 2635 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2570 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l330 lab=ADDR3B,ADDR2B,ADDRB1,ADDRB0}
C {lab_pin.sym} 20 2630 0 1 {name=l331 lab=ADDR3,ADDR2,ADDR1,ADDR0}
C {lab_pin.sym} 20 2600 0 1 {name=l332 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 2600 0 0 {name=MNOUT[3:0] L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.26/0.15 output} 400 2635 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 2570 0 1 {name=l333 lab=ADDR3,ADDR2,ADDR1,ADDR0}
C {lab_pin.sym} 340 2600 0 0 {name=l334 lab=ADDR3B,ADDR2B,ADDRB1,ADDRB0}
C {lab_pin.sym} 380 2630 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 380 2600 0 1 {name=l336 lab=VSS}
