v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -1000 -360 0 0 {name=p2 lab=INN}
C {ipin.sym} -1000 -320 0 0 {name=p3 lab=SAE}
C {opin.sym} -1000 -280 0 0 {name=p4 lab=Q}
C {opin.sym} -1000 -260 0 0 {name=p7 lab=QN}
C {iopin.sym} -1000 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -1000 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MTAIL L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {4/0.15, tail, takes TAIL to ground in 30 ps} 40 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 250 0 0 {name=MINP L=0.24 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5/0.24, input, 1.2 um2 for offset, W/L 21 for a 0.2 ns decision at ss_cold, 15 fF with its copy} -260 285 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 220 0 1 {name=l5 lab=XP}
C {lab_pin.sym} -320 250 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -280 280 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -280 250 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MINN L=0.24 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5/0.24, input, matched to MINP} 340 285 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 220 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 280 250 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 320 280 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 320 250 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MLATP L=0.25 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5/0.25, cross-coupled nmos, long for its share of offset} -260 135 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 70 0 1 {name=l13 lab=DP}
C {lab_pin.sym} -320 100 0 0 {name=l14 lab=DN}
C {lab_pin.sym} -280 130 0 1 {name=l15 lab=XP}
C {lab_pin.sym} -280 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MLATN L=0.25 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5/0.25, cross-coupled nmos, matched} 340 135 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=DN}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=DP}
C {lab_pin.sym} 320 130 0 1 {name=l19 lab=XN}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MLOADP L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.5/0.25, cross-coupled pmos, long for its share of offset} -260 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -70 0 1 {name=l21 lab=DP}
C {lab_pin.sym} -320 -100 0 0 {name=l22 lab=DN}
C {lab_pin.sym} -280 -130 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -280 -100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MLOADN L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.5/0.25, cross-coupled pmos, matched} 340 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -70 0 1 {name=l25 lab=DN}
C {lab_pin.sym} 280 -100 0 0 {name=l26 lab=DP}
C {lab_pin.sym} 320 -130 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -600 -100 0 0 {name=MRSTDP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15, reset of DP, small for SAE load} -560 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} -580 -70 0 1 {name=l29 lab=DP}
C {lab_pin.sym} -620 -100 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} -580 -130 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -580 -100 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MRSTDN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15, reset of DN} 640 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -70 0 1 {name=l33 lab=DN}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 620 -130 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -600 100 0 0 {name=MRSTXP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15, reset of XP, without it 3 mV hysteresis} -560 135 0 0 0.15 0.15 {}
C {lab_pin.sym} -580 130 0 1 {name=l37 lab=XP}
C {lab_pin.sym} -620 100 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} -580 70 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -580 100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MRSTXN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15, reset of XN} 640 135 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 130 0 1 {name=l41 lab=XN}
C {lab_pin.sym} 580 100 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 620 70 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MNAP1 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2.4/0.15, nand pull-up, wide so QS rises early in DP's fall} 1040 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -70 0 1 {name=l45 lab=QS}
C {lab_pin.sym} 980 -100 0 0 {name=l46 lab=DP}
C {lab_pin.sym} 1020 -130 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 -100 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MNAP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15, nand pull-up, feedback, small} 1240 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -70 0 1 {name=l49 lab=QS}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 1220 -130 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 -100 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNAN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15, nand pull-down, feedback at the output, off the match path} 1040 135 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 70 0 1 {name=l53 lab=QS}
C {lab_pin.sym} 980 100 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 1020 130 0 1 {name=l55 lab=NA}
C {lab_pin.sym} 1020 100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNAN2 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.68/0.15, nand pull-down, DP at the rail, else 10 mV hysteresis, as MNBN2 so DP and DN carry equal loads} 1040 335 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 270 0 1 {name=l57 lab=NA}
C {lab_pin.sym} 980 300 0 0 {name=l58 lab=DP}
C {lab_pin.sym} 1020 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MNBP1 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2.4/0.15, nand pull-up, wide so QS rises early in DP's fall} 1540 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -70 0 1 {name=l61 lab=QB}
C {lab_pin.sym} 1480 -100 0 0 {name=l62 lab=DN}
C {lab_pin.sym} 1520 -130 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1520 -100 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MNBP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15, nand pull-up, feedback, small} 1740 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -70 0 1 {name=l65 lab=QB}
C {lab_pin.sym} 1680 -100 0 0 {name=l66 lab=QS}
C {lab_pin.sym} 1720 -130 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1720 -100 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNBN1 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.68/0.15, nand pull-down, feedback at the output, on the match path} 1540 135 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 70 0 1 {name=l69 lab=QB}
C {lab_pin.sym} 1480 100 0 0 {name=l70 lab=QS}
C {lab_pin.sym} 1520 130 0 1 {name=l71 lab=NB}
C {lab_pin.sym} 1520 100 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNBN2 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.68/0.15, nand pull-down, DN at the rail} 1540 335 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 270 0 1 {name=l73 lab=NB}
C {lab_pin.sym} 1480 300 0 0 {name=l74 lab=DN}
C {lab_pin.sym} 1520 330 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MOUTP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {3/0.15, output pull-up, drives 10 fF plus wire, last of three stages after a match} 2040 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -70 0 1 {name=l77 lab=Q}
C {lab_pin.sym} 1980 -100 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 2020 -130 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2020 -100 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MOUTN L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1.5/0.15, output pull-down} 2040 135 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 70 0 1 {name=l81 lab=Q}
C {lab_pin.sym} 1980 100 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 2020 130 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 100 0 1 {name=l84 lab=VSS}
T {Kickback cancel: each input also gates a copy of its input device whose channel is SAE, so the channel charge SAE gives the input as it rises matches what the falling tail takes away.} -300 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 550 0 0 {name=MKP L=0.24 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5/0.24, copy of MINP, kickback cancel} -260 585 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 520 0 1 {name=l85 lab=SAE}
C {lab_pin.sym} -320 550 0 0 {name=l86 lab=INP}
C {lab_pin.sym} -280 580 0 1 {name=l87 lab=SAE}
C {lab_pin.sym} -280 550 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MKN L=0.24 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5/0.24, copy of MINN, kickback cancel} 340 585 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 520 0 1 {name=l89 lab=SAE}
C {lab_pin.sym} 280 550 0 0 {name=l90 lab=INN}
C {lab_pin.sym} 320 580 0 1 {name=l91 lab=SAE}
C {lab_pin.sym} 320 550 0 1 {name=l92 lab=VSS}
T {Encoder tap: its own inverter on QS, so MATCH keeps the 10 fF it was timed with} 2400 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MTAPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1/0.15, tap pull-up, about 2 fF on QS} 2440 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -70 0 1 {name=l93 lab=QN}
C {lab_pin.sym} 2380 -100 0 0 {name=l94 lab=QS}
C {lab_pin.sym} 2420 -130 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2420 -100 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MTAPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15, tap pull-down} 2440 135 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 70 0 1 {name=l97 lab=QN}
C {lab_pin.sym} 2380 100 0 0 {name=l98 lab=QS}
C {lab_pin.sym} 2420 130 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2420 100 0 1 {name=l100 lab=VSS}
