v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timing_ctrl: clock buffer, precharge, searchline enable, write pulse and strobe} -400 -720 0 0 0.4 0.4 {}
C {ipin.sym} -400 -640 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -610 0 0 {name=p2 lab=SE}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=WE}
C {ipin.sym} -400 -550 0 0 {name=p4 lab=M2R}
C {opin.sym} -400 -520 0 0 {name=p5 lab=PREB}
C {opin.sym} -400 -490 0 0 {name=p6 lab=SLEN}
C {opin.sym} -400 -460 0 0 {name=p7 lab=WLEN}
C {opin.sym} -400 -430 0 0 {name=p8 lab=BLPREB}
C {opin.sym} -400 -400 0 0 {name=p9 lab=SAE}
C {opin.sym} -400 -370 0 0 {name=p10 lab=GN}
C {iopin.sym} -400 -340 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -310 0 0 {name=p12 lab=VDDML}
C {iopin.sym} -400 -280 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -600 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=CLKB}
T {2/0.15 about 4 fF on the pin} 45 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -460 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l4 lab=CLKB}
C {lab_pin.sym} -20 -460 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 -430 0 1 {name=l6 lab=VSS}
T {1/0.15 about 4 fF on the pin} 45 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -600 0 0 {name=MP2 W=3 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -630 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 300 -600 0 0 {name=l8 lab=CLKB}
C {lab_pin.sym} 340 -570 0 1 {name=l9 lab=CLKI}
T {3/0.15 drives internal clock loads} 365 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -460 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -490 0 1 {name=l10 lab=CLKI}
C {lab_pin.sym} 300 -460 0 0 {name=l11 lab=CLKB}
C {lab_pin.sym} 340 -430 0 1 {name=l12 lab=VSS}
T {1.5/0.15 drives internal clock loads} 365 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -600 0 0 {name=MP3 W=4 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -630 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 620 -600 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 660 -570 0 1 {name=l15 lab=GN}
T {4/0.15 38 latch clock inputs} 685 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -460 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -490 0 1 {name=l16 lab=GN}
C {lab_pin.sym} 620 -460 0 0 {name=l17 lab=CLKB}
C {lab_pin.sym} 660 -430 0 1 {name=l18 lab=VSS}
T {2/0.15 38 latch clock inputs} 685 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -600 0 0 {name=MP6 W=3 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -630 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 940 -600 0 0 {name=l20 lab=CLKB}
C {lab_pin.sym} 980 -570 0 1 {name=l21 lab=BLPREB}
T {3/0.15 32 bitline precharge gates} 1005 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -460 0 0 {name=MN6 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -490 0 1 {name=l22 lab=BLPREB}
C {lab_pin.sym} 940 -460 0 0 {name=l23 lab=CLKB}
C {lab_pin.sym} 980 -430 0 1 {name=l24 lab=VSS}
T {1.5/0.15 32 bitline precharge gates} 1005 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -600 0 0 {name=MP4 W=6 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1260 -600 0 0 {name=l26 lab=CLKI}
C {lab_pin.sym} 1300 -570 0 1 {name=l27 lab=PB1A}
T {6/0.15 predriver NOR2, in series with MP13} 1325 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -460 0 0 {name=MN4 W=1.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -490 0 1 {name=l28 lab=PB1}
C {lab_pin.sym} 1260 -460 0 0 {name=l29 lab=CLKI}
C {lab_pin.sym} 1300 -430 0 1 {name=l30 lab=VSS}
T {1.5/0.15 predriver NOR2} 1325 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -600 0 0 {name=MP5 W=6 L=0.15 nf=1 mult=1 body=VDDML model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l31 lab=VDDML}
C {lab_pin.sym} 1580 -600 0 0 {name=l32 lab=PB1}
C {lab_pin.sym} 1620 -570 0 1 {name=l33 lab=PREB}
T {6/0.15 102 precharge gates and the REF device} 1645 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -460 0 0 {name=MN5 W=3 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -490 0 1 {name=l34 lab=PREB}
C {lab_pin.sym} 1580 -460 0 0 {name=l35 lab=PB1}
C {lab_pin.sym} 1620 -430 0 1 {name=l36 lab=VSS}
T {3/0.15 precharge starts as fast as it ends} 1645 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -250 0 0 {name=MP7 W=1 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 -250 0 0 {name=l38 lab=PREB}
C {lab_pin.sym} 20 -220 0 1 {name=l39 lab=SN}
T {1/0.15 NAND3} 45 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -110 0 0 {name=MP8 W=1 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -140 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} -20 -110 0 0 {name=l41 lab=SE}
C {lab_pin.sym} 20 -80 0 1 {name=l42 lab=SN}
T {1/0.15 NAND3} 45 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -250 0 0 {name=MN7 W=2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -280 0 1 {name=l43 lab=SN}
C {lab_pin.sym} 300 -250 0 0 {name=l44 lab=PREB}
C {lab_pin.sym} 340 -220 0 1 {name=l45 lab=SN1}
T {2/0.15 NAND3, three in series} 365 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -110 0 0 {name=MN8 W=2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -140 0 1 {name=l46 lab=SN2}
C {lab_pin.sym} 300 -110 0 0 {name=l47 lab=SE}
C {lab_pin.sym} 340 -80 0 1 {name=l48 lab=VSS}
T {2/0.15 NAND3, three in series} 365 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -250 0 0 {name=MP9 W=2 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -280 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 620 -250 0 0 {name=l50 lab=SN}
C {lab_pin.sym} 660 -220 0 1 {name=l51 lab=S2}
T {2/0.15 taper} 685 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -110 0 0 {name=MN9 W=1 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -140 0 1 {name=l52 lab=S2}
C {lab_pin.sym} 620 -110 0 0 {name=l53 lab=SN}
C {lab_pin.sym} 660 -80 0 1 {name=l54 lab=VSS}
T {1/0.15 taper} 685 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -250 0 0 {name=MP10 W=5 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -280 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 940 -250 0 0 {name=l56 lab=S2}
C {lab_pin.sym} 980 -220 0 1 {name=l57 lab=S3}
T {5/0.15 taper} 1005 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 -110 0 0 {name=MN10 W=2.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -140 0 1 {name=l58 lab=S3}
C {lab_pin.sym} 940 -110 0 0 {name=l59 lab=S2}
C {lab_pin.sym} 980 -80 0 1 {name=l60 lab=VSS}
T {2.5/0.15 taper} 1005 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -250 0 0 {name=MP11 W=12 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1260 -250 0 0 {name=l62 lab=S3}
C {lab_pin.sym} 1300 -220 0 1 {name=l63 lab=SLEN}
T {12/0.15 32 NAND inputs and 80 um, about 100 fF} 1325 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -110 0 0 {name=MN11 W=6 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -140 0 1 {name=l64 lab=SLEN}
C {lab_pin.sym} 1260 -110 0 0 {name=l65 lab=S3}
C {lab_pin.sym} 1300 -80 0 1 {name=l66 lab=VSS}
T {6/0.15 32 NAND inputs} 1325 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 100 0 0 {name=MPD1 W=0.42 L=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l68 lab=CLKI}
C {lab_pin.sym} 20 130 0 1 {name=l69 lab=D1}
T {0.42/1 long L, pulse width} 45 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 240 0 0 {name=MND1 W=0.42 L=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l70 lab=D1}
C {lab_pin.sym} -20 240 0 0 {name=l71 lab=CLKI}
C {lab_pin.sym} 20 270 0 1 {name=l72 lab=VSS}
T {0.42/1 long L, pulse width} 45 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 100 0 0 {name=MPD2 W=0.42 L=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 300 100 0 0 {name=l74 lab=D1}
C {lab_pin.sym} 340 130 0 1 {name=l75 lab=D2}
T {0.42/1 long L, pulse width} 365 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 240 0 0 {name=MND2 W=0.42 L=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l76 lab=D2}
C {lab_pin.sym} 300 240 0 0 {name=l77 lab=D1}
C {lab_pin.sym} 340 270 0 1 {name=l78 lab=VSS}
T {0.42/1 long L, pulse width} 365 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 100 0 0 {name=MPD3 W=0.42 L=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 620 100 0 0 {name=l80 lab=D2}
C {lab_pin.sym} 660 130 0 1 {name=l81 lab=D3}
T {0.42/1 long L, pulse width} 685 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 240 0 0 {name=MND3 W=0.42 L=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l82 lab=D3}
C {lab_pin.sym} 620 240 0 0 {name=l83 lab=D2}
C {lab_pin.sym} 660 270 0 1 {name=l84 lab=VSS}
T {0.42/1 long L, pulse width} 685 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 100 0 0 {name=MPD4 W=0.42 L=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 70 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 940 100 0 0 {name=l86 lab=D3}
C {lab_pin.sym} 980 130 0 1 {name=l87 lab=D4}
T {0.42/1 long L, pulse width} 1005 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 240 0 0 {name=MND4 W=0.42 L=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l88 lab=D4}
C {lab_pin.sym} 940 240 0 0 {name=l89 lab=D3}
C {lab_pin.sym} 980 270 0 1 {name=l90 lab=VSS}
T {0.42/1 long L, pulse width} 1005 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 100 0 0 {name=MPD5 W=0.42 L=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1260 100 0 0 {name=l92 lab=D4}
C {lab_pin.sym} 1300 130 0 1 {name=l93 lab=DLYB}
T {0.42/1 long L, pulse width} 1325 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 240 0 0 {name=MND5 W=0.42 L=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l94 lab=DLYB}
C {lab_pin.sym} 1260 240 0 0 {name=l95 lab=D4}
C {lab_pin.sym} 1300 270 0 1 {name=l96 lab=VSS}
T {0.42/1 long L, pulse width} 1325 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 400 0 0 {name=MPW1 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l98 lab=CLKI}
C {lab_pin.sym} 20 430 0 1 {name=l99 lab=WN}
T {0.84/0.15 NAND3} 45 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 400 0 0 {name=MPW2 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 300 400 0 0 {name=l101 lab=WE}
C {lab_pin.sym} 340 430 0 1 {name=l102 lab=WN}
T {0.84/0.15 NAND3} 365 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 400 0 0 {name=MPW3 W=0.84 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l104 lab=DLYB}
C {lab_pin.sym} 660 430 0 1 {name=l105 lab=WN}
T {0.84/0.15 NAND3} 685 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 540 0 0 {name=MNW1 W=1.2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l106 lab=WN}
C {lab_pin.sym} -20 540 0 0 {name=l107 lab=CLKI}
C {lab_pin.sym} 20 570 0 1 {name=l108 lab=WN1}
T {1.2/0.15 NAND3, three in series} 45 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 540 0 0 {name=MNW2 W=1.2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 510 0 1 {name=l109 lab=WN1}
C {lab_pin.sym} 300 540 0 0 {name=l110 lab=WE}
C {lab_pin.sym} 340 570 0 1 {name=l111 lab=WN2}
T {1.2/0.15 NAND3, three in series} 365 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 540 0 0 {name=MNW3 W=1.2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 510 0 1 {name=l112 lab=WN2}
C {lab_pin.sym} 620 540 0 0 {name=l113 lab=DLYB}
C {lab_pin.sym} 660 570 0 1 {name=l114 lab=VSS}
T {1.2/0.15 NAND3, three in series} 685 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 400 0 0 {name=MPW4 W=4 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 940 400 0 0 {name=l116 lab=WN}
C {lab_pin.sym} 980 430 0 1 {name=l117 lab=WLEN}
T {4/0.15 decoder and 16 write drivers} 1005 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 540 0 0 {name=MNW4 W=2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 510 0 1 {name=l118 lab=WLEN}
C {lab_pin.sym} 940 540 0 0 {name=l119 lab=WN}
C {lab_pin.sym} 980 570 0 1 {name=l120 lab=VSS}
T {2/0.15 decoder and 16 write drivers} 1005 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 700 0 0 {name=MPS1 W=1 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l122 lab=M2R}
C {lab_pin.sym} 20 730 0 1 {name=l123 lab=DET}
T {1/0.15 trip near 0.45 V} 45 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 840 0 0 {name=MNS1 W=4 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l124 lab=DET}
C {lab_pin.sym} -20 840 0 0 {name=l125 lab=M2R}
C {lab_pin.sym} 20 870 0 1 {name=l126 lab=VSS}
T {4/0.15 trip near 0.45 V} 45 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 700 0 0 {name=MPS2 W=2 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 300 700 0 0 {name=l128 lab=DET}
C {lab_pin.sym} 340 730 0 1 {name=l129 lab=SA1}
T {2/0.15 taper, fan-out 3} 365 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 840 0 0 {name=MNS2 W=1 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 810 0 1 {name=l130 lab=SA1}
C {lab_pin.sym} 300 840 0 0 {name=l131 lab=DET}
C {lab_pin.sym} 340 870 0 1 {name=l132 lab=VSS}
T {1/0.15 taper} 365 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 700 0 0 {name=MPS3 W=6 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 620 700 0 0 {name=l134 lab=SA1}
C {lab_pin.sym} 660 730 0 1 {name=l135 lab=SA2}
T {6/0.15 taper} 685 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 840 0 0 {name=MNS3 W=3 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l136 lab=SA2}
C {lab_pin.sym} 620 840 0 0 {name=l137 lab=SA1}
C {lab_pin.sym} 660 870 0 1 {name=l138 lab=VSS}
T {3/0.15 taper} 685 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 700 0 0 {name=MPS4 W=16 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 670 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 940 700 0 0 {name=l140 lab=SA2}
C {lab_pin.sym} 980 730 0 1 {name=l141 lab=SA3}
T {16/0.15 taper} 1005 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 840 0 0 {name=MNS4 W=8 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l142 lab=SA3}
C {lab_pin.sym} 940 840 0 0 {name=l143 lab=SA2}
C {lab_pin.sym} 980 870 0 1 {name=l144 lab=VSS}
T {8/0.15 taper} 1005 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 700 0 0 {name=MPS5 W=44 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 670 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1260 700 0 0 {name=l146 lab=SA3}
C {lab_pin.sym} 1300 730 0 1 {name=l147 lab=SAE}
T {44/0.15 16 sense latches with their kickback copies, about 0.6 pF} 1325 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 840 0 0 {name=MNS5 W=22 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 810 0 1 {name=l148 lab=SAE}
C {lab_pin.sym} 1260 840 0 0 {name=l149 lab=SA3}
C {lab_pin.sym} 1300 870 0 1 {name=l150 lab=VSS}
T {22/0.15 16 sense latches} 1325 835 0 0 0.2 0.2 {}
T {Precharge waits for the searchlines. CLKI ends SLEN at the falling edge, and PREB falls only once SLEN has, so no compare path still conducts when the precharge devices turn on.} 0 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1040 0 0 {name=MP14 W=1 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l152 lab=CLKI}
C {lab_pin.sym} 20 1070 0 1 {name=l153 lab=SN}
T {1/0.15 NAND3} 45 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 1040 0 0 {name=MN14 W=2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l154 lab=SN1}
C {lab_pin.sym} 300 1040 0 0 {name=l155 lab=CLKI}
C {lab_pin.sym} 340 1070 0 1 {name=l156 lab=SN2}
T {2/0.15 NAND3, three in series} 365 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 1040 0 0 {name=MP13 W=6 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l157 lab=PB1A}
C {lab_pin.sym} 1260 1040 0 0 {name=l158 lab=SLEN}
C {lab_pin.sym} 1300 1070 0 1 {name=l159 lab=PB1}
T {6/0.15 predriver NOR2, last input next to PB1} 1325 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 1040 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l160 lab=PB1}
C {lab_pin.sym} 1580 1040 0 0 {name=l161 lab=SLEN}
C {lab_pin.sym} 1620 1070 0 1 {name=l162 lab=VSS}
T {0.42/0.15 holds PB1 low until SLEN falls} 1645 1035 0 0 0.2 0.2 {}
