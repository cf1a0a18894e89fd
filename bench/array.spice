Bulseg array bench: every word races on its far NOR bit beside the replica

.include ../netlist/cam_array.spice
.include ../build/xschem/timing_ctrl.spice
.include ../build/xschem/sl_driver.spice
.include ../build/xschem/sense_latch.spice
.include ../build/xschem/ref_gen.spice
.include ../build/stim/array.spice

vvdd vdd 0 {vdd}
vvddml vddml 0 {vdd}

xtiming clk se we m2r dsl preb slen wlen blpreb sae gn vdd vddml 0 timing_ctrl
xdsl vdd slen dsl dslx vdd 0 sl_driver
* 17 compare gates of 1.5 um
xdsl_load 0 dsl 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=25.5 nf=1 ad=7.4 as=7.4 pd=51.6 ps=51.6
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

* wordlines off and bitlines held high, as between writes
xarray vdd vddml vddml 0 preb m2r
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 cam_array

* REF from its settled level, as in the hazard bench
xref preb ref vddml 0 ref_gen
.ic v(ref)={0.7*vdd} v(xref.rh)={0.7*vdd}

* the sense latches and their flag loads
xsa0 ref ml0 sae match0 matchb0 vdd 0 sense_latch
xsa1 ref ml1 sae match1 matchb1 vdd 0 sense_latch
xsa2 ref ml2 sae match2 matchb2 vdd 0 sense_latch
xsa3 ref ml3 sae match3 matchb3 vdd 0 sense_latch
xsa4 ref ml4 sae match4 matchb4 vdd 0 sense_latch
xsa5 ref ml5 sae match5 matchb5 vdd 0 sense_latch
xsa6 ref ml6 sae match6 matchb6 vdd 0 sense_latch
xsa7 ref ml7 sae match7 matchb7 vdd 0 sense_latch
xsa8 ref ml8 sae match8 matchb8 vdd 0 sense_latch
xsa9 ref ml9 sae match9 matchb9 vdd 0 sense_latch
xsa10 ref ml10 sae match10 matchb10 vdd 0 sense_latch
xsa11 ref ml11 sae match11 matchb11 vdd 0 sense_latch
xsa12 ref ml12 sae match12 matchb12 vdd 0 sense_latch
xsa13 ref ml13 sae match13 matchb13 vdd 0 sense_latch
xsa14 ref ml14 sae match14 matchb14 vdd 0 sense_latch
xsa15 ref ml15 sae match15 matchb15 vdd 0 sense_latch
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
cmatch15 match15 0 10f

* write-side loads of timing_ctrl, as in the hazard bench
xload_gn 0 gn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=1 ad=9.28 as=9.28 pd=64.6 ps=64.6
xload_gnp vdd gn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=48 nf=1 ad=13.92 as=13.92 pd=96.6 ps=96.6
xload_blpreb vdd blpreb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=27 nf=1 ad=7.83 as=7.83 pd=54.6 ps=54.6
xload_wlen 0 wlen 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=43 nf=1 ad=12.47 as=12.47 pd=86.6 ps=86.6
cw_ref ref 0 21f
cw_sae sae 0 21f
cw_preb preb 0 10f
cw_m2r m2r 0 10f
cw_slen slen 0 16f

* the array is extracted flat, so word w's M2 is xw<w>_m2
.option klu
.save v(clk) v(vdd) v(m2r) v(xarray.xw0_m2) v(xarray.xw1_m2) v(xarray.xw2_m2) v(xarray.xw3_m2) v(xarray.xw4_m2) v(xarray.xw5_m2) v(xarray.xw6_m2) v(xarray.xw7_m2) v(xarray.xw8_m2) v(xarray.xw9_m2) v(xarray.xw10_m2) v(xarray.xw11_m2) v(xarray.xw12_m2) v(xarray.xw13_m2) v(xarray.xw14_m2) v(xarray.xw15_m2)

.control
set wr_singlescale
set wr_vecnames
run
wrdata array.dat v(clk) v(vdd) v(m2r) v(xarray.xw0_m2) v(xarray.xw1_m2) v(xarray.xw2_m2) v(xarray.xw3_m2) v(xarray.xw4_m2) v(xarray.xw5_m2) v(xarray.xw6_m2) v(xarray.xw7_m2) v(xarray.xw8_m2) v(xarray.xw9_m2) v(xarray.xw10_m2) v(xarray.xw11_m2) v(xarray.xw12_m2) v(xarray.xw13_m2) v(xarray.xw14_m2) v(xarray.xw15_m2)
.endc
.end
