* Critical row, race replica, timing, searchline drivers and 16 sense latches on REF,
* shared by the hazard and model benches; each VDDML branch is a net of its own

xtiming clk se we m2r dsl preb slen wlen blpreb sae gn vdd vddml_timing 0 timing_ctrl

* dummy searchline as in the macro
xdsl vdd slen dsl dslx vdd 0 sl_driver
xdsl_load 0 dsl 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={17*compare_w} nf=1 ad={0.29*17*compare_w} as={0.29*17*compare_w} pd={2*(17*compare_w+0.29)} ps={2*(17*compare_w+0.29)}
cw_dsl dsl 0 21f

* searchline drivers, NAND columns swapped as in the macro
xsl0 key0 slen slb0 sl0 vdd 0 sl_driver
xsl1 key1 slen slb1 sl1 vdd 0 sl_driver
xsl2 key2 slen slb2 sl2 vdd 0 sl_driver
xsl3 key3 slen slb3 sl3 vdd 0 sl_driver
xsl4 key4 slen sl4 slb4 vdd 0 sl_driver
xsl5 key5 slen sl5 slb5 vdd 0 sl_driver
xsl6 key6 slen sl6 slb6 vdd 0 sl_driver
xsl7 key7 slen sl7 slb7 vdd 0 sl_driver
xsl8 key8 slen sl8 slb8 vdd 0 sl_driver
xsl9 key9 slen sl9 slb9 vdd 0 sl_driver
xsl10 key10 slen sl10 slb10 vdd 0 sl_driver
xsl11 key11 slen sl11 slb11 vdd 0 sl_driver
xsl12 key12 slen sl12 slb12 vdd 0 sl_driver
xsl13 key13 slen sl13 slb13 vdd 0 sl_driver
xsl14 key14 slen sl14 slb14 vdd 0 sl_driver
xsl15 key15 slen sl15 slb15 vdd 0 sl_driver

* word 15 with its bitlines precharged and its wordline off, then the replica row
xrow 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 preb ml vdd vddml_row 0 cam_row
xreplica sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 preb m2r vdd vddml_replica 0 replica_row

* REF for the 16 latches. REF and its charge dummy H start near their settled level, as
* after the few cycles that REF takes from power-up (the macro bench measures those).
xref preb ref vddml_ref 0 ref_gen
.ic v(ref)={0.7*vdd} v(xref.rh)={0.7*vdd}

* all 16 sense latches load REF; the other 15 see a held matchline
xsa15 ref ml sae match15 matchb15 vdd 0 sense_latch
xsa0 ref vdd sae match0 matchb0 vdd 0 sense_latch
xsa1 ref vdd sae match1 matchb1 vdd 0 sense_latch
xsa2 ref vdd sae match2 matchb2 vdd 0 sense_latch
xsa3 ref vdd sae match3 matchb3 vdd 0 sense_latch
xsa4 ref vdd sae match4 matchb4 vdd 0 sense_latch
xsa5 ref vdd sae match5 matchb5 vdd 0 sense_latch
xsa6 ref vdd sae match6 matchb6 vdd 0 sense_latch
xsa7 ref vdd sae match7 matchb7 vdd 0 sense_latch
xsa8 ref vdd sae match8 matchb8 vdd 0 sense_latch
xsa9 ref vdd sae match9 matchb9 vdd 0 sense_latch
xsa10 ref vdd sae match10 matchb10 vdd 0 sense_latch
xsa11 ref vdd sae match11 matchb11 vdd 0 sense_latch
xsa12 ref vdd sae match12 matchb12 vdd 0 sense_latch
xsa13 ref vdd sae match13 matchb13 vdd 0 sense_latch
xsa14 ref vdd sae match14 matchb14 vdd 0 sense_latch
cmatch15 match15 0 10f
cmatch0 match0 0 10f
cmatch1 match1 0 10f
cmatch2 match2 0 10f
cmatch3 match3 0 10f
cmatch4 match4 0 10f
cmatch5 match5 0 10f
cmatch6 match6 0 10f
cmatch7 match7 0 10f
cmatch8 match8 0 10f
cmatch9 match9 0 10f
cmatch10 match10 0 10f
cmatch11 match11 0 10f
cmatch12 match12 0 10f
cmatch13 match13 0 10f
cmatch14 match14 0 10f

* the other 15 rows: one compare gate each on every searchline, 0.6 fF of wire each
xload_sl0 0 sl0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl0 sl0 0 9f
xload_slb0 0 slb0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb0 slb0 0 9f
xload_sl1 0 sl1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl1 sl1 0 9f
xload_slb1 0 slb1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb1 slb1 0 9f
xload_sl2 0 sl2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl2 sl2 0 9f
xload_slb2 0 slb2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb2 slb2 0 9f
xload_sl3 0 sl3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl3 sl3 0 9f
xload_slb3 0 slb3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb3 slb3 0 9f
xload_sl4 0 sl4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl4 sl4 0 9f
xload_slb4 0 slb4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb4 slb4 0 9f
xload_sl5 0 sl5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl5 sl5 0 9f
xload_slb5 0 slb5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb5 slb5 0 9f
xload_sl6 0 sl6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl6 sl6 0 9f
xload_slb6 0 slb6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb6 slb6 0 9f
xload_sl7 0 sl7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl7 sl7 0 9f
xload_slb7 0 slb7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb7 slb7 0 9f
xload_sl8 0 sl8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl8 sl8 0 9f
xload_slb8 0 slb8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb8 slb8 0 9f
xload_sl9 0 sl9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl9 sl9 0 9f
xload_slb9 0 slb9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb9 slb9 0 9f
xload_sl10 0 sl10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl10 sl10 0 9f
xload_slb10 0 slb10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb10 slb10 0 9f
xload_sl11 0 sl11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl11 sl11 0 9f
xload_slb11 0 slb11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb11 slb11 0 9f
xload_sl12 0 sl12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl12 sl12 0 9f
xload_slb12 0 slb12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb12 slb12 0 9f
xload_sl13 0 sl13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl13 sl13 0 9f
xload_slb13 0 slb13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb13 slb13 0 9f
xload_sl14 0 sl14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl14 sl14 0 9f
xload_slb14 0 slb14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb14 slb14 0 9f
xload_sl15 0 sl15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_sl15 sl15 0 9f
xload_slb15 0 slb15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={15*compare_w} nf=1 ad={0.29*15*compare_w} as={0.29*15*compare_w} pd={2*(15*compare_w+0.29)} ps={2*(15*compare_w+0.29)}
cw_slb15 slb15 0 9f

* the other 15 controllers on PREB: four 0.42, one 0.6 and one 1.8 um gate each
xload_preb vddml_row preb vddml_row vddml_row sky130_fd_pr__pfet_01v8 l=0.15 w=61.2 nf=1 ad=17.75 as=17.75 pd=123 ps=123
cw_preb preb 0 10f
cw_sae sae 0 21f
cw_ref ref 0 21f
cw_m2r m2r 0 10f
cw_slen slen 0 16f

* write-side loads: 38 latch clocks, 32 bitline precharge gates, decoder and write drivers
xload_gn 0 gn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=1 ad=9.28 as=9.28 pd=64.6 ps=64.6
xload_gnp vdd gn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=1 ad=13.92 as=13.92 pd=96.6 ps=96.6
xload_blpreb vdd blpreb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=27 nf=1 ad=7.83 as=7.83 pd=54.6 ps=54.6
xload_wlen 0 wlen 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=43 nf=1 ad=12.47 as=12.47 pd=86.6 ps=86.6
cw_gn gn 0 16f
cw_blpreb blpreb 0 16f
cw_wlen wlen 0 16f
