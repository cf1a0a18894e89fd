Bulseg priority encoder bench: 17 flag patterns through copies of the latch's tap

* Each flag enters as the latch's QS (high on a match) and reaches the encoder through
* a copy of the tap inverter and the longest tap wire of the macro: the encoder sits at
* the middle of the 104 um latch column, so 52 um along it and 10 um across, 12 fF.

vvdd vdd 0 {vdd}

* QS of each word, 2 ns a pattern: 0000 8000 8001 F000 0FF0 0880 8A00 0006 4004 0000
* 0008 2000 FFFF 0000 0100 0040 0020 (word 0 in bit 0)
vqs0 qs0_source 0 pwl( 0 0 5.0n 0 5.1n {vdd} 7.0n {vdd} 7.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0)
vqs1 qs1_source 0 pwl( 0 0 15.0n 0 15.1n {vdd} 17.0n {vdd} 17.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0)
vqs2 qs2_source 0 pwl( 0 0 15.0n 0 15.1n {vdd} 19.0n {vdd} 19.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0)
vqs3 qs3_source 0 pwl( 0 0 21.0n 0 21.1n {vdd} 23.0n {vdd} 23.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0)
vqs4 qs4_source 0 pwl( 0 0 9.0n 0 9.1n {vdd} 11.0n {vdd} 11.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0)
vqs5 qs5_source 0 pwl( 0 0 9.0n 0 9.1n {vdd} 11.0n {vdd} 11.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0 33.0n 0 33.1n {vdd})
vqs6 qs6_source 0 pwl( 0 0 9.0n 0 9.1n {vdd} 11.0n {vdd} 11.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0 31.0n 0 31.1n {vdd} 33.0n {vdd} 33.1n 0)
vqs7 qs7_source 0 pwl( 0 0 9.0n 0 9.1n {vdd} 13.0n {vdd} 13.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0)
vqs8 qs8_source 0 pwl( 0 0 9.0n 0 9.1n {vdd} 11.0n {vdd} 11.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0 29.0n 0 29.1n {vdd} 31.0n {vdd} 31.1n 0)
vqs9 qs9_source 0 pwl( 0 0 9.0n 0 9.1n {vdd} 11.0n {vdd} 11.1n 0 13.0n 0 13.1n {vdd} 15.0n {vdd}
+ 15.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd} 27.1n 0)
vqs10 qs10_source 0 pwl( 0 0 9.0n 0 9.1n {vdd} 11.0n {vdd} 11.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0)
vqs11 qs11_source 0 pwl( 0 0 9.0n 0 9.1n {vdd} 15.0n {vdd} 15.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0)
vqs12 qs12_source 0 pwl( 0 0 7.0n 0 7.1n {vdd} 9.0n {vdd} 9.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd}
+ 27.1n 0)
vqs13 qs13_source 0 pwl( 0 0 7.0n 0 7.1n {vdd} 9.0n {vdd} 9.1n 0 23.0n 0 23.1n {vdd} 27.0n {vdd}
+ 27.1n 0)
vqs14 qs14_source 0 pwl( 0 0 7.0n 0 7.1n {vdd} 9.0n {vdd} 9.1n 0 17.0n 0 17.1n {vdd} 19.0n {vdd}
+ 19.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd} 27.1n 0)
vqs15 qs15_source 0 pwl( 0 0 3.0n 0 3.1n {vdd} 9.0n {vdd} 9.1n 0 13.0n 0 13.1n {vdd} 15.0n {vdd}
+ 15.1n 0 25.0n 0 25.1n {vdd} 27.0n {vdd} 27.1n 0)

* sources through 2 kohm
rqs0 qs0_source qs0 2k
rqs1 qs1_source qs1 2k
rqs2 qs2_source qs2 2k
rqs3 qs3_source qs3 2k
rqs4 qs4_source qs4 2k
rqs5 qs5_source qs5 2k
rqs6 qs6_source qs6 2k
rqs7 qs7_source qs7 2k
rqs8 qs8_source qs8 2k
rqs9 qs9_source qs9 2k
rqs10 qs10_source qs10 2k
rqs11 qs11_source qs11 2k
rqs12 qs12_source qs12 2k
rqs13 qs13_source qs13 2k
rqs14 qs14_source qs14 2k
rqs15 qs15_source qs15 2k

* tap copies, 1/0.15 and 0.5/0.15 as in the sense latch, and the tap wire
xtapp0 matchb0 qs0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn0 matchb0 qs0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap0 matchb0 0 12f
xtapp1 matchb1 qs1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn1 matchb1 qs1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap1 matchb1 0 12f
xtapp2 matchb2 qs2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn2 matchb2 qs2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap2 matchb2 0 12f
xtapp3 matchb3 qs3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn3 matchb3 qs3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap3 matchb3 0 12f
xtapp4 matchb4 qs4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn4 matchb4 qs4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap4 matchb4 0 12f
xtapp5 matchb5 qs5 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn5 matchb5 qs5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap5 matchb5 0 12f
xtapp6 matchb6 qs6 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn6 matchb6 qs6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap6 matchb6 0 12f
xtapp7 matchb7 qs7 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn7 matchb7 qs7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap7 matchb7 0 12f
xtapp8 matchb8 qs8 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn8 matchb8 qs8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap8 matchb8 0 12f
xtapp9 matchb9 qs9 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn9 matchb9 qs9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap9 matchb9 0 12f
xtapp10 matchb10 qs10 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn10 matchb10 qs10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap10 matchb10 0 12f
xtapp11 matchb11 qs11 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn11 matchb11 qs11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap11 matchb11 0 12f
xtapp12 matchb12 qs12 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn12 matchb12 qs12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap12 matchb12 0 12f
xtapp13 matchb13 qs13 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn13 matchb13 qs13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap13 matchb13 0 12f
xtapp14 matchb14 qs14 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn14 matchb14 qs14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap14 matchb14 0 12f
xtapp15 matchb15 qs15 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapn15 matchb15 qs15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_tap15 matchb15 0 12f

xenc matchb0 matchb1 matchb2 matchb3 matchb4 matchb5 matchb6 matchb7
+ matchb8 matchb9 matchb10 matchb11 matchb12 matchb13 matchb14 matchb15
+ hit addr0 addr1 addr2 addr3 vdd 0 priority_encoder

* 10 fF next stage and 40 um of wire on every output
chit hit 0 18f
caddr0 addr0 0 18f
caddr1 addr1 0 18f
caddr2 addr2 0 18f
caddr3 addr3 0 18f

.option klu
.save v(vdd) v(hit) v(addr0) v(addr1) v(addr2) v(addr3)
+ v(qs0) v(qs1) v(qs2) v(qs3) v(qs4) v(qs5) v(qs6) v(qs7)
+ v(qs8) v(qs9) v(qs10) v(qs11) v(qs12) v(qs13) v(qs14) v(qs15)
+ v(matchb0) v(matchb1) v(matchb2) v(matchb3) v(matchb4) v(matchb5) v(matchb6) v(matchb7)
+ v(matchb8) v(matchb9) v(matchb10) v(matchb11) v(matchb12) v(matchb13) v(matchb14) v(matchb15)
.tran 5p 35n

.control
set wr_singlescale
set wr_vecnames
run
wrdata encoder.dat v(vdd) v(hit) v(addr0) v(addr1) v(addr2) v(addr3)
+ v(qs0) v(qs1) v(qs2) v(qs3) v(qs4) v(qs5) v(qs6) v(qs7)
+ v(qs8) v(qs9) v(qs10) v(qs11) v(qs12) v(qs13) v(qs14) v(qs15)
+ v(matchb0) v(matchb1) v(matchb2) v(matchb3) v(matchb4) v(matchb5) v(matchb6) v(matchb7)
+ v(matchb8) v(matchb9) v(matchb10) v(matchb11) v(matchb12) v(matchb13) v(matchb14) v(matchb15)
.endc
.end
