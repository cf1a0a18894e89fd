* Ternary write path into word 15 and the search path of the ternary hazard bench

xtiming clk se we m2r dsl preb slen wlen blpreb sae gn vdd vddml_timing 0 timing_ctrl

xdecoder waddr3 waddr2 waddr1 waddr0 wlen wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 vdd 0 wl_decoder

xwrite vdd 0 wlen blpreb
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wmask0 wmask1 wmask2 wmask3 wmask4 wmask5 wmask6 wmask7 wmask8 wmask9 wmask10 wmask11 wmask12 wmask13 wmask14 wmask15
+ blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14 blx15
+ blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12 blxb13 blxb14 blxb15
+ bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12 bly13 bly14 bly15
+ blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15
+ ternary_write_port

* dummy searchline as in the ternary macro
xdsl vdd slen dsl dslx vdd 0 sl_driver
xdsl_load 0 dsl 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=25.5 nf=1 ad=7.4 as=7.4 pd=51.6 ps=51.6
cw_dsl dsl 0 20.7f

* The replica's NAND bits and its far miss take unmasked dummy columns, as in the
* ternary array, so that KMASK never reaches the replica
xdc0 slen rsl0 rslb0 vdd 0 ternary_dummy_column
xdc1 slen rsl1 rslb1 vdd 0 ternary_dummy_column
xdc2 slen rsl2 rslb2 vdd 0 ternary_dummy_column
xdc3 slen rsl3 rslb3 vdd 0 ternary_dummy_column
xdc15 slen rsl15 rslb15 vdd 0 ternary_dummy_column

* searchline drivers with KMASK: a masked NAND bit drives both lines high, a masked
* NOR bit both low; the NAND columns take the pair swapped as in the macro
xsl0 key0 kmask0 vdd slen slb0 sl0 vdd 0 ternary_sl_driver
xsl1 key1 kmask1 vdd slen slb1 sl1 vdd 0 ternary_sl_driver
xsl2 key2 kmask2 vdd slen slb2 sl2 vdd 0 ternary_sl_driver
xsl3 key3 kmask3 vdd slen slb3 sl3 vdd 0 ternary_sl_driver
xsl4 key4 kmask4 0 slen sl4 slb4 vdd 0 ternary_sl_driver
xsl5 key5 kmask5 0 slen sl5 slb5 vdd 0 ternary_sl_driver
xsl6 key6 kmask6 0 slen sl6 slb6 vdd 0 ternary_sl_driver
xsl7 key7 kmask7 0 slen sl7 slb7 vdd 0 ternary_sl_driver
xsl8 key8 kmask8 0 slen sl8 slb8 vdd 0 ternary_sl_driver
xsl9 key9 kmask9 0 slen sl9 slb9 vdd 0 ternary_sl_driver
xsl10 key10 kmask10 0 slen sl10 slb10 vdd 0 ternary_sl_driver
xsl11 key11 kmask11 0 slen sl11 slb11 vdd 0 ternary_sl_driver
xsl12 key12 kmask12 0 slen sl12 slb12 vdd 0 ternary_sl_driver
xsl13 key13 kmask13 0 slen sl13 slb13 vdd 0 ternary_sl_driver
xsl14 key14 kmask14 0 slen sl14 slb14 vdd 0 ternary_sl_driver
xsl15 key15 kmask15 0 slen sl15 slb15 vdd 0 ternary_sl_driver

* word 15 on WL15, then the replica row
xrow vdd vddml_row 0 wl15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12 blxb13 blxb14 blxb15
+ bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 preb ml15 ternary_row
xreplica rsl0 rsl1 rsl2 rsl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 rsl15
+ rslb0 rslb1 rslb2 rslb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 rslb15
+ preb m2r vdd vddml_replica 0 ternary_replica_row

* REF for the 16 latches, started near its settled level as in the binary hazard bench
xref preb ref vddml_ref 0 ref_gen
.ic v(ref)={0.7*vdd} v(xref.rh)={0.7*vdd}

* all 16 sense latches load REF; the other 15 see a held matchline
xsa15 ref ml15 sae match15 matchb15 vdd 0 sense_latch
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

* the other 15 rows: one 1.5 um compare gate each on every searchline; the replica's
* bits 4 to 14 add a 17th gate on their lines. Each line carries the whole column's wire.
xload_sl0 0 sl0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=1 ad=6.52 as=6.52 pd=45.58 ps=45.58
cw_sl0 sl0 0 20.7f
xload_slb0 0 slb0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=1 ad=6.52 as=6.52 pd=45.58 ps=45.58
cw_slb0 slb0 0 20.7f
xload_sl1 0 sl1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=1 ad=6.52 as=6.52 pd=45.58 ps=45.58
cw_sl1 sl1 0 20.7f
xload_slb1 0 slb1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=1 ad=6.52 as=6.52 pd=45.58 ps=45.58
cw_slb1 slb1 0 20.7f
xload_sl2 0 sl2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=1 ad=6.52 as=6.52 pd=45.58 ps=45.58
cw_sl2 sl2 0 20.7f
xload_slb2 0 slb2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=1 ad=6.52 as=6.52 pd=45.58 ps=45.58
cw_slb2 slb2 0 20.7f
xload_sl3 0 sl3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=1 ad=6.52 as=6.52 pd=45.58 ps=45.58
cw_sl3 sl3 0 20.7f
xload_slb3 0 slb3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=1 ad=6.52 as=6.52 pd=45.58 ps=45.58
cw_slb3 slb3 0 20.7f
xload_sl4 0 sl4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl4 sl4 0 20.7f
xload_slb4 0 slb4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_slb4 slb4 0 20.7f
xload_sl5 0 sl5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl5 sl5 0 20.7f
xload_slb5 0 slb5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_slb5 slb5 0 20.7f
xload_sl6 0 sl6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl6 sl6 0 20.7f
xload_slb6 0 slb6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_slb6 slb6 0 20.7f
xload_sl7 0 sl7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl7 sl7 0 20.7f
xload_slb7 0 slb7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_slb7 slb7 0 20.7f
xload_sl8 0 sl8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl8 sl8 0 20.7f
xload_slb8 0 slb8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_slb8 slb8 0 20.7f
xload_sl9 0 sl9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl9 sl9 0 20.7f
xload_slb9 0 slb9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_slb9 slb9 0 20.7f
xload_sl10 0 sl10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl10 sl10 0 20.7f
xload_slb10 0 slb10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_slb10 slb10 0 20.7f
xload_sl11 0 sl11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl11 sl11 0 20.7f
xload_slb11 0 slb11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_slb11 slb11 0 20.7f
xload_sl12 0 sl12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl12 sl12 0 20.7f
xload_slb12 0 slb12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_slb12 slb12 0 20.7f
xload_sl13 0 sl13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl13 sl13 0 20.7f
xload_slb13 0 slb13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_slb13 slb13 0 20.7f
xload_sl14 0 sl14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_sl14 sl14 0 20.7f
xload_slb14 0 slb14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_slb14 slb14 0 20.7f
xload_sl15 0 sl15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=1 ad=6.52 as=6.52 pd=45.58 ps=45.58
cw_sl15 sl15 0 20.7f
xload_slb15 0 slb15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=22.5 nf=1 ad=6.52 as=6.52 pd=45.58 ps=45.58
cw_slb15 slb15 0 20.7f

* the other 15 controllers on PREB: four 0.42, one 0.6 and one 1.8 um gate each
xload_preb vddml_row preb vddml_row vddml_row sky130_fd_pr__pfet_01v8 l=0.15 w=61.2 nf=1 ad=17.75 as=17.75 pd=123 ps=123
cw_preb preb 0 31f
cw_sae sae 0 21f
cw_ref ref 0 21f
cw_m2r m2r 0 10f
cw_slen slen 0 26f

* The other 15 rows and the column wire on every bitline. Each row hangs one access
* device's drain on the line, 0.42 um wide with ad 0.12 um2 and pd 1.42 um as xschem
* gives cam16t, so we put 15 of them on one off device; the wire is the array's 20.7 fF
* (17 rows of 6.1 um at 0.2 fF/um).
xload_blx0 blx0 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx0 blx0 0 20.7f
xload_blx1 blx1 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx1 blx1 0 20.7f
xload_blx2 blx2 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx2 blx2 0 20.7f
xload_blx3 blx3 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx3 blx3 0 20.7f
xload_blx4 blx4 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx4 blx4 0 20.7f
xload_blx5 blx5 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx5 blx5 0 20.7f
xload_blx6 blx6 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx6 blx6 0 20.7f
xload_blx7 blx7 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx7 blx7 0 20.7f
xload_blx8 blx8 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx8 blx8 0 20.7f
xload_blx9 blx9 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx9 blx9 0 20.7f
xload_blx10 blx10 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx10 blx10 0 20.7f
xload_blx11 blx11 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx11 blx11 0 20.7f
xload_blx12 blx12 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx12 blx12 0 20.7f
xload_blx13 blx13 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx13 blx13 0 20.7f
xload_blx14 blx14 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx14 blx14 0 20.7f
xload_blx15 blx15 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blx15 blx15 0 20.7f
xload_blxb0 blxb0 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb0 blxb0 0 20.7f
xload_blxb1 blxb1 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb1 blxb1 0 20.7f
xload_blxb2 blxb2 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb2 blxb2 0 20.7f
xload_blxb3 blxb3 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb3 blxb3 0 20.7f
xload_blxb4 blxb4 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb4 blxb4 0 20.7f
xload_blxb5 blxb5 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb5 blxb5 0 20.7f
xload_blxb6 blxb6 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb6 blxb6 0 20.7f
xload_blxb7 blxb7 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb7 blxb7 0 20.7f
xload_blxb8 blxb8 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb8 blxb8 0 20.7f
xload_blxb9 blxb9 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb9 blxb9 0 20.7f
xload_blxb10 blxb10 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb10 blxb10 0 20.7f
xload_blxb11 blxb11 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb11 blxb11 0 20.7f
xload_blxb12 blxb12 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb12 blxb12 0 20.7f
xload_blxb13 blxb13 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb13 blxb13 0 20.7f
xload_blxb14 blxb14 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb14 blxb14 0 20.7f
xload_blxb15 blxb15 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blxb15 blxb15 0 20.7f
xload_bly0 bly0 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly0 bly0 0 20.7f
xload_bly1 bly1 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly1 bly1 0 20.7f
xload_bly2 bly2 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly2 bly2 0 20.7f
xload_bly3 bly3 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly3 bly3 0 20.7f
xload_bly4 bly4 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly4 bly4 0 20.7f
xload_bly5 bly5 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly5 bly5 0 20.7f
xload_bly6 bly6 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly6 bly6 0 20.7f
xload_bly7 bly7 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly7 bly7 0 20.7f
xload_bly8 bly8 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly8 bly8 0 20.7f
xload_bly9 bly9 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly9 bly9 0 20.7f
xload_bly10 bly10 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly10 bly10 0 20.7f
xload_bly11 bly11 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly11 bly11 0 20.7f
xload_bly12 bly12 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly12 bly12 0 20.7f
xload_bly13 bly13 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly13 bly13 0 20.7f
xload_bly14 bly14 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly14 bly14 0 20.7f
xload_bly15 bly15 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_bly15 bly15 0 20.7f
xload_blyb0 blyb0 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb0 blyb0 0 20.7f
xload_blyb1 blyb1 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb1 blyb1 0 20.7f
xload_blyb2 blyb2 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb2 blyb2 0 20.7f
xload_blyb3 blyb3 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb3 blyb3 0 20.7f
xload_blyb4 blyb4 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb4 blyb4 0 20.7f
xload_blyb5 blyb5 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb5 blyb5 0 20.7f
xload_blyb6 blyb6 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb6 blyb6 0 20.7f
xload_blyb7 blyb7 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb7 blyb7 0 20.7f
xload_blyb8 blyb8 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb8 blyb8 0 20.7f
xload_blyb9 blyb9 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb9 blyb9 0 20.7f
xload_blyb10 blyb10 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb10 blyb10 0 20.7f
xload_blyb11 blyb11 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb11 blyb11 0 20.7f
xload_blyb12 blyb12 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb12 blyb12 0 20.7f
xload_blyb13 blyb13 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb13 blyb13 0 20.7f
xload_blyb14 blyb14 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb14 blyb14 0 20.7f
xload_blyb15 blyb15 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=1 ad=1.827 as=1.827 pd=21.3 ps=21.3
cw_blyb15 blyb15 0 20.7f

* The input latches are left out, so GN carries their 70 clocks; the decoder and the
* write drivers on WLEN and BLPREB are real. The other wordlines never rise here and
* go without their rows.
xload_gn 0 gn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=59 nf=1 ad=17.1 as=17.1 pd=118.6 ps=118.6
xload_gnp vdd gn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=88 nf=1 ad=25.5 as=25.5 pd=176.6 ps=176.6
cw_gn gn 0 26f
cw_blpreb blpreb 0 26f
cw_wlen wlen 0 26f
