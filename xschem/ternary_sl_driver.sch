v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ternary_sl_driver: searchline pair, a masked bit drives both lines to DC while EN is high} -400 -520 0 0 0.4 0.4 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -410 0 0 {name=p2 lab=M}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=DC}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=SL}
C {opin.sym} -400 -290 0 0 {name=p6 lab=SLB}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -230 0 0 {name=p8 lab=VSS}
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
C {lab_pin.sym} 1300 -370 0 1 {name=l15 lab=PA}
T {1.68/0.15 AOI22, settles in the low phase, off the search path} 1325 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -240 0 0 {name=MP3 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -20 -240 0 0 {name=l17 lab=DC}
C {lab_pin.sym} 20 -210 0 1 {name=l18 lab=PA}
T {1.68/0.15 AOI22} 45 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -240 0 0 {name=MP4 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l19 lab=PA}
C {lab_pin.sym} 300 -240 0 0 {name=l20 lab=MB}
C {lab_pin.sym} 340 -210 0 1 {name=l21 lab=AVB}
T {1.68/0.15 AOI22} 365 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -240 0 0 {name=MP5 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -270 0 1 {name=l22 lab=PA}
C {lab_pin.sym} 620 -240 0 0 {name=l23 lab=D}
C {lab_pin.sym} 660 -210 0 1 {name=l24 lab=AVB}
T {1.68/0.15 AOI22} 685 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -240 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -270 0 1 {name=l25 lab=AVB}
C {lab_pin.sym} 940 -240 0 0 {name=l26 lab=M}
C {lab_pin.sym} 980 -210 0 1 {name=l27 lab=NA1}
T {0.84/0.15 AOI22, two in series} 1005 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -240 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l28 lab=NA1}
C {lab_pin.sym} 1260 -240 0 0 {name=l29 lab=DC}
C {lab_pin.sym} 1300 -210 0 1 {name=l30 lab=VSS}
T {0.84/0.15 AOI22, two in series} 1325 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -80 0 0 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l31 lab=AVB}
C {lab_pin.sym} -20 -80 0 0 {name=l32 lab=MB}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=NA2}
T {0.84/0.15 AOI22, two in series} 45 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -80 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -110 0 1 {name=l34 lab=NA2}
C {lab_pin.sym} 300 -80 0 0 {name=l35 lab=D}
C {lab_pin.sym} 340 -50 0 1 {name=l36 lab=VSS}
T {0.84/0.15 AOI22, two in series} 365 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -80 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -110 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 -80 0 0 {name=l38 lab=AVB}
C {lab_pin.sym} 660 -50 0 1 {name=l39 lab=AV}
T {0.84/0.15 SL level} 685 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -80 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -110 0 1 {name=l40 lab=AV}
C {lab_pin.sym} 940 -80 0 0 {name=l41 lab=AVB}
C {lab_pin.sym} 980 -50 0 1 {name=l42 lab=VSS}
T {0.42/0.15 SL level} 1005 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -80 0 0 {name=MP7 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -110 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1260 -80 0 0 {name=l44 lab=M}
C {lab_pin.sym} 1300 -50 0 1 {name=l45 lab=PB}
T {1.68/0.15 AOI22, settles in the low phase, off the search path} 1325 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 80 0 0 {name=MP8 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} -20 80 0 0 {name=l47 lab=DC}
C {lab_pin.sym} 20 110 0 1 {name=l48 lab=PB}
T {1.68/0.15 AOI22} 45 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 80 0 0 {name=MP9 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 50 0 1 {name=l49 lab=PB}
C {lab_pin.sym} 300 80 0 0 {name=l50 lab=MB}
C {lab_pin.sym} 340 110 0 1 {name=l51 lab=BVB}
T {1.68/0.15 AOI22} 365 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 80 0 0 {name=MP10 W=1.68 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 50 0 1 {name=l52 lab=PB}
C {lab_pin.sym} 620 80 0 0 {name=l53 lab=DB}
C {lab_pin.sym} 660 110 0 1 {name=l54 lab=BVB}
T {1.68/0.15 AOI22} 685 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 80 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 50 0 1 {name=l55 lab=BVB}
C {lab_pin.sym} 940 80 0 0 {name=l56 lab=M}
C {lab_pin.sym} 980 110 0 1 {name=l57 lab=NB1}
T {0.84/0.15 AOI22, two in series} 1005 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 80 0 0 {name=MN8 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 50 0 1 {name=l58 lab=NB1}
C {lab_pin.sym} 1260 80 0 0 {name=l59 lab=DC}
C {lab_pin.sym} 1300 110 0 1 {name=l60 lab=VSS}
T {0.84/0.15 AOI22, two in series} 1325 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 240 0 0 {name=MN9 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l61 lab=BVB}
C {lab_pin.sym} -20 240 0 0 {name=l62 lab=MB}
C {lab_pin.sym} 20 270 0 1 {name=l63 lab=NB2}
T {0.84/0.15 AOI22, two in series} 45 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 240 0 0 {name=MN10 W=0.84 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l64 lab=NB2}
C {lab_pin.sym} 300 240 0 0 {name=l65 lab=DB}
C {lab_pin.sym} 340 270 0 1 {name=l66 lab=VSS}
T {0.84/0.15 AOI22, two in series} 365 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 240 0 0 {name=MP11 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 620 240 0 0 {name=l68 lab=BVB}
C {lab_pin.sym} 660 270 0 1 {name=l69 lab=BV}
T {0.84/0.15 SLB level} 685 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 240 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l70 lab=BV}
C {lab_pin.sym} 940 240 0 0 {name=l71 lab=BVB}
C {lab_pin.sym} 980 270 0 1 {name=l72 lab=VSS}
T {0.42/0.15 SLB level} 1005 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 240 0 0 {name=MP12 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1260 240 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 1300 270 0 1 {name=l75 lab=SA}
T {0.84/0.15 NAND2, as sl_driver} 1325 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 400 0 0 {name=MP13 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l77 lab=AV}
C {lab_pin.sym} 20 430 0 1 {name=l78 lab=SA}
T {0.84/0.15 NAND2, as sl_driver} 45 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 400 0 0 {name=MN12 W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l79 lab=SA}
C {lab_pin.sym} 300 400 0 0 {name=l80 lab=EN}
C {lab_pin.sym} 340 430 0 1 {name=l81 lab=NA}
T {1.26/0.15 NAND2, two in series, as sl_driver} 365 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 400 0 0 {name=MN13 W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l82 lab=NA}
C {lab_pin.sym} 620 400 0 0 {name=l83 lab=AV}
C {lab_pin.sym} 660 430 0 1 {name=l84 lab=VSS}
T {1.26/0.15 NAND2, two in series, as sl_driver} 685 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 400 0 0 {name=MP14 W=6 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 940 400 0 0 {name=l86 lab=SA}
C {lab_pin.sym} 980 430 0 1 {name=l87 lab=SL}
T {6/0.15 17 rows of ternary column, about 62 fF with 0.2 fF/um of wire, 1.2x what sl_driver drives in the extracted array} 1005 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 400 0 0 {name=MN14 W=3 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l88 lab=SL}
C {lab_pin.sym} 1260 400 0 0 {name=l89 lab=SA}
C {lab_pin.sym} 1300 430 0 1 {name=l90 lab=VSS}
T {3/0.15 17 rows of ternary column} 1325 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 560 0 0 {name=MP15 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} -20 560 0 0 {name=l92 lab=EN}
C {lab_pin.sym} 20 590 0 1 {name=l93 lab=SB}
T {0.84/0.15 NAND2, as sl_driver} 45 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 560 0 0 {name=MP16 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 530 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 300 560 0 0 {name=l95 lab=BV}
C {lab_pin.sym} 340 590 0 1 {name=l96 lab=SB}
T {0.84/0.15 NAND2, as sl_driver} 365 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 560 0 0 {name=MN15 W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l97 lab=SB}
C {lab_pin.sym} 620 560 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 660 590 0 1 {name=l99 lab=NB}
T {1.26/0.15 NAND2, two in series, as sl_driver} 685 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 560 0 0 {name=MN16 W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 530 0 1 {name=l100 lab=NB}
C {lab_pin.sym} 940 560 0 0 {name=l101 lab=BV}
C {lab_pin.sym} 980 590 0 1 {name=l102 lab=VSS}
T {1.26/0.15 NAND2, two in series, as sl_driver} 1005 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 560 0 0 {name=MP17 W=6 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 530 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1260 560 0 0 {name=l104 lab=SB}
C {lab_pin.sym} 1300 590 0 1 {name=l105 lab=SLB}
T {6/0.15 17 rows of ternary column} 1325 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 720 0 0 {name=MN17 W=3 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l106 lab=SLB}
C {lab_pin.sym} -20 720 0 0 {name=l107 lab=SB}
C {lab_pin.sym} 20 750 0 1 {name=l108 lab=VSS}
T {3/0.15 17 rows of ternary column} 45 715 0 0 0.2 0.2 {}
T {SL follows EN and (M ? DC : D), SLB follows EN and (M ? DC : not D). DC is tied low in the NOR columns, where a masked bit must not miss, and high in the NAND columns, where a masked bit must conduct. The mask logic settles while the key latches are transparent, so EN meets sl_driver's NAND2 and output stage alone, and SLEN sees the same load as in the binary macro.} -400 800 0 0 0.25 0.25 {}
