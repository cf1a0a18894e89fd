v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ternary_write_driver: X and Y bitline pairs, a masked bit writes DC to both halves} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -410 0 0 {name=p2 lab=M}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=DC}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=WEN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=BLPREB}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=BLX}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=BLXB}
C {iopin.sym} -400 -230 0 0 {name=p8 lab=BLY}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=BLYB}
C {iopin.sym} -400 -170 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p11 lab=VSS}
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
C {lab_pin.sym} 620 -400 0 0 {name=l8 lab=M}
C {lab_pin.sym} 660 -370 0 1 {name=l9 lab=MB}
T {0.84/0.15 mask inverse} 685 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -400 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l10 lab=MB}
C {lab_pin.sym} 940 -400 0 0 {name=l11 lab=M}
C {lab_pin.sym} 980 -370 0 1 {name=l12 lab=VSS}
T {0.42/0.15 mask inverse} 1005 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -400 0 0 {name=MP2 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1260 -400 0 0 {name=l14 lab=M}
C {lab_pin.sym} 1300 -370 0 1 {name=l15 lab=PX}
T {1.68/0.15 AOI22, settles in the low phase} 1325 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -240 0 0 {name=MP3 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -20 -240 0 0 {name=l17 lab=DC}
C {lab_pin.sym} 20 -210 0 1 {name=l18 lab=PX}
T {1.68/0.15 AOI22} 45 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -240 0 0 {name=MP4 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l19 lab=PX}
C {lab_pin.sym} 300 -240 0 0 {name=l20 lab=MB}
C {lab_pin.sym} 340 -210 0 1 {name=l21 lab=XVB}
T {1.68/0.15 AOI22} 365 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -240 0 0 {name=MP5 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -270 0 1 {name=l22 lab=PX}
C {lab_pin.sym} 620 -240 0 0 {name=l23 lab=DB}
C {lab_pin.sym} 660 -210 0 1 {name=l24 lab=XVB}
T {1.68/0.15 AOI22} 685 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -240 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -270 0 1 {name=l25 lab=XVB}
C {lab_pin.sym} 940 -240 0 0 {name=l26 lab=M}
C {lab_pin.sym} 980 -210 0 1 {name=l27 lab=NX1}
T {0.84/0.15 AOI22, two in series} 1005 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -240 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l28 lab=NX1}
C {lab_pin.sym} 1260 -240 0 0 {name=l29 lab=DC}
C {lab_pin.sym} 1300 -210 0 1 {name=l30 lab=VSS}
T {0.84/0.15 AOI22, two in series} 1325 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -80 0 0 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l31 lab=XVB}
C {lab_pin.sym} -20 -80 0 0 {name=l32 lab=MB}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=NX2}
T {0.84/0.15 AOI22, two in series} 45 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -80 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -110 0 1 {name=l34 lab=NX2}
C {lab_pin.sym} 300 -80 0 0 {name=l35 lab=DB}
C {lab_pin.sym} 340 -50 0 1 {name=l36 lab=VSS}
T {0.84/0.15 AOI22, two in series} 365 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -80 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -110 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 -80 0 0 {name=l38 lab=XVB}
C {lab_pin.sym} 660 -50 0 1 {name=l39 lab=XV}
T {0.84/0.15 X level} 685 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -80 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -110 0 1 {name=l40 lab=XV}
C {lab_pin.sym} 940 -80 0 0 {name=l41 lab=XVB}
C {lab_pin.sym} 980 -50 0 1 {name=l42 lab=VSS}
T {0.42/0.15 X level} 1005 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -80 0 0 {name=MP7 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -110 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1260 -80 0 0 {name=l44 lab=M}
C {lab_pin.sym} 1300 -50 0 1 {name=l45 lab=PY}
T {1.68/0.15 AOI22, settles in the low phase} 1325 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 80 0 0 {name=MP8 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} -20 80 0 0 {name=l47 lab=DC}
C {lab_pin.sym} 20 110 0 1 {name=l48 lab=PY}
T {1.68/0.15 AOI22} 45 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 80 0 0 {name=MP9 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 50 0 1 {name=l49 lab=PY}
C {lab_pin.sym} 300 80 0 0 {name=l50 lab=MB}
C {lab_pin.sym} 340 110 0 1 {name=l51 lab=YVB}
T {1.68/0.15 AOI22} 365 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 80 0 0 {name=MP10 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 50 0 1 {name=l52 lab=PY}
C {lab_pin.sym} 620 80 0 0 {name=l53 lab=D}
C {lab_pin.sym} 660 110 0 1 {name=l54 lab=YVB}
T {1.68/0.15 AOI22} 685 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 80 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 50 0 1 {name=l55 lab=YVB}
C {lab_pin.sym} 940 80 0 0 {name=l56 lab=M}
C {lab_pin.sym} 980 110 0 1 {name=l57 lab=NY1}
T {0.84/0.15 AOI22, two in series} 1005 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 80 0 0 {name=MN8 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 50 0 1 {name=l58 lab=NY1}
C {lab_pin.sym} 1260 80 0 0 {name=l59 lab=DC}
C {lab_pin.sym} 1300 110 0 1 {name=l60 lab=VSS}
T {0.84/0.15 AOI22, two in series} 1325 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 240 0 0 {name=MN9 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l61 lab=YVB}
C {lab_pin.sym} -20 240 0 0 {name=l62 lab=MB}
C {lab_pin.sym} 20 270 0 1 {name=l63 lab=NY2}
T {0.84/0.15 AOI22, two in series} 45 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 240 0 0 {name=MN10 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l64 lab=NY2}
C {lab_pin.sym} 300 240 0 0 {name=l65 lab=D}
C {lab_pin.sym} 340 270 0 1 {name=l66 lab=VSS}
T {0.84/0.15 AOI22, two in series} 365 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 240 0 0 {name=MP11 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 620 240 0 0 {name=l68 lab=YVB}
C {lab_pin.sym} 660 270 0 1 {name=l69 lab=YV}
T {0.84/0.15 Y level} 685 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 240 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l70 lab=YV}
C {lab_pin.sym} 940 240 0 0 {name=l71 lab=YVB}
C {lab_pin.sym} 980 270 0 1 {name=l72 lab=VSS}
T {0.42/0.15 Y level} 1005 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 240 0 0 {name=MP12 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1260 240 0 0 {name=l74 lab=BLPREB}
C {lab_pin.sym} 1300 270 0 1 {name=l75 lab=BLX}
T {0.84/0.15 precharge 16 rows in 1 ns, as write_driver} 1325 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 400 0 0 {name=MP13 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l77 lab=BLPREB}
C {lab_pin.sym} 20 430 0 1 {name=l78 lab=BLXB}
T {0.84/0.15 precharge 16 rows in 1 ns, as write_driver} 45 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 400 0 0 {name=MP14 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 300 400 0 0 {name=l80 lab=BLPREB}
C {lab_pin.sym} 340 430 0 1 {name=l81 lab=BLY}
T {0.84/0.15 precharge 16 rows in 1 ns, as write_driver} 365 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 400 0 0 {name=MP15 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l83 lab=BLPREB}
C {lab_pin.sym} 660 430 0 1 {name=l84 lab=BLYB}
T {0.84/0.15 precharge 16 rows in 1 ns, as write_driver} 685 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 400 0 0 {name=MN12 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l85 lab=BLX}
C {lab_pin.sym} 940 400 0 0 {name=l86 lab=WEN}
C {lab_pin.sym} 980 430 0 1 {name=l87 lab=XA}
T {1.5/0.15 pulls BLX low to store X=0, beats the cell pull-up as in write_driver} 1005 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 400 0 0 {name=MN13 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l88 lab=XA}
C {lab_pin.sym} 1260 400 0 0 {name=l89 lab=XVB}
C {lab_pin.sym} 1300 430 0 1 {name=l90 lab=VSS}
T {1.5/0.15 X=0} 1325 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 560 0 0 {name=MN14 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l91 lab=BLXB}
C {lab_pin.sym} -20 560 0 0 {name=l92 lab=WEN}
C {lab_pin.sym} 20 590 0 1 {name=l93 lab=XC}
T {1.5/0.15 pulls BLXB low to store X=1} 45 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 560 0 0 {name=MN15 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 530 0 1 {name=l94 lab=XC}
C {lab_pin.sym} 300 560 0 0 {name=l95 lab=XV}
C {lab_pin.sym} 340 590 0 1 {name=l96 lab=VSS}
T {1.5/0.15 X=1} 365 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 560 0 0 {name=MN16 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l97 lab=BLY}
C {lab_pin.sym} 620 560 0 0 {name=l98 lab=WEN}
C {lab_pin.sym} 660 590 0 1 {name=l99 lab=YA}
T {1.5/0.15 pulls BLY low to store Y=0} 685 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 560 0 0 {name=MN17 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 530 0 1 {name=l100 lab=YA}
C {lab_pin.sym} 940 560 0 0 {name=l101 lab=YVB}
C {lab_pin.sym} 980 590 0 1 {name=l102 lab=VSS}
T {1.5/0.15 Y=0} 1005 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 560 0 0 {name=MN18 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 530 0 1 {name=l103 lab=BLYB}
C {lab_pin.sym} 1260 560 0 0 {name=l104 lab=WEN}
C {lab_pin.sym} 1300 590 0 1 {name=l105 lab=YC}
T {1.5/0.15 pulls BLYB low to store Y=1} 1325 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 720 0 0 {name=MN19 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l106 lab=YC}
C {lab_pin.sym} -20 720 0 0 {name=l107 lab=YV}
C {lab_pin.sym} 20 750 0 1 {name=l108 lab=VSS}
T {1.5/0.15 Y=1} 45 715 0 0 0.2 0.2 {}
T {X is written with M ? DC : not D and Y with M ? DC : D. DC is tied low in the NOR columns and high in the NAND columns, so that a don't care is X=0 Y=0 in a NOR column and X=1 Y=1 in a NAND column. The mask logic settles while the input latches are transparent, so WEN and the bitline stacks keep write_driver's timing.} -400 820 0 0 0.25 0.25 {}
