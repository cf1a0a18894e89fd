* bulseg: 16x16 hybrid NAND/NOR CAM macro

.subckt bulseg CLK WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ SE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 HIT ADDR0 ADDR1 ADDR2 ADDR3
+ VDD VDDML VSS
xcore CLK WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 SE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 HIT ADDR0 ADDR1 ADDR2 ADDR3 VDD VDDML VDDML VDDML VDDML VSS bulseg_core
.ends bulseg

* The core keeps the four VDDML branches apart (word rows, replica row, REF generator,
* PREB drivers), so that the power bench can split the matchline energy by branch.
.subckt bulseg_core CLK WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ SE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 HIT ADDR0 ADDR1 ADDR2 ADDR3
+ VDD VDDML_ROW VDDML_REPLICA VDDML_REF VDDML_PREB VSS

* input latches, transparent while CLK is low
xlse SE GN SEL VDD VSS in_latch
xlwe WE GN WEL VDD VSS in_latch
xla0 WADDR0 GN WA0 VDD VSS in_latch
xla1 WADDR1 GN WA1 VDD VSS in_latch
xla2 WADDR2 GN WA2 VDD VSS in_latch
xla3 WADDR3 GN WA3 VDD VSS in_latch
xlk0 KEY0 GN K0 VDD VSS in_latch
xlk1 KEY1 GN K1 VDD VSS in_latch
xlk2 KEY2 GN K2 VDD VSS in_latch
xlk3 KEY3 GN K3 VDD VSS in_latch
xlk4 KEY4 GN K4 VDD VSS in_latch
xlk5 KEY5 GN K5 VDD VSS in_latch
xlk6 KEY6 GN K6 VDD VSS in_latch
xlk7 KEY7 GN K7 VDD VSS in_latch
xlk8 KEY8 GN K8 VDD VSS in_latch
xlk9 KEY9 GN K9 VDD VSS in_latch
xlk10 KEY10 GN K10 VDD VSS in_latch
xlk11 KEY11 GN K11 VDD VSS in_latch
xlk12 KEY12 GN K12 VDD VSS in_latch
xlk13 KEY13 GN K13 VDD VSS in_latch
xlk14 KEY14 GN K14 VDD VSS in_latch
xlk15 KEY15 GN K15 VDD VSS in_latch
xld0 WDATA0 GN WD0 VDD VSS in_latch
xld1 WDATA1 GN WD1 VDD VSS in_latch
xld2 WDATA2 GN WD2 VDD VSS in_latch
xld3 WDATA3 GN WD3 VDD VSS in_latch
xld4 WDATA4 GN WD4 VDD VSS in_latch
xld5 WDATA5 GN WD5 VDD VSS in_latch
xld6 WDATA6 GN WD6 VDD VSS in_latch
xld7 WDATA7 GN WD7 VDD VSS in_latch
xld8 WDATA8 GN WD8 VDD VSS in_latch
xld9 WDATA9 GN WD9 VDD VSS in_latch
xld10 WDATA10 GN WD10 VDD VSS in_latch
xld11 WDATA11 GN WD11 VDD VSS in_latch
xld12 WDATA12 GN WD12 VDD VSS in_latch
xld13 WDATA13 GN WD13 VDD VSS in_latch
xld14 WDATA14 GN WD14 VDD VSS in_latch
xld15 WDATA15 GN WD15 VDD VSS in_latch

xtiming CLK SEL WEL M2R DSL PREB SLEN WLEN BLPREB SAE GN VDD VDDML_PREB VSS timing_ctrl

* dummy searchline: a driver that follows SLEN into one column's load, so that
* precharge starts only once the real searchlines are off
xdsl VDD SLEN DSL DSLX VDD VSS sl_driver
* 17 compare gates of 1.5 um and a 104 um column
xdsl_load VSS DSL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=25.5 nf=1 ad=7.4 as=7.4 pd=51.6 ps=51.6
cw_dsl DSL VSS 21f

* searchline drivers; the NAND columns take the pair swapped, so a match conducts there
xsl0 K0 SLEN SLB0 SL0 VDD VSS sl_driver
xsl1 K1 SLEN SLB1 SL1 VDD VSS sl_driver
xsl2 K2 SLEN SLB2 SL2 VDD VSS sl_driver
xsl3 K3 SLEN SLB3 SL3 VDD VSS sl_driver
xsl4 K4 SLEN SL4 SLB4 VDD VSS sl_driver
xsl5 K5 SLEN SL5 SLB5 VDD VSS sl_driver
xsl6 K6 SLEN SL6 SLB6 VDD VSS sl_driver
xsl7 K7 SLEN SL7 SLB7 VDD VSS sl_driver
xsl8 K8 SLEN SL8 SLB8 VDD VSS sl_driver
xsl9 K9 SLEN SL9 SLB9 VDD VSS sl_driver
xsl10 K10 SLEN SL10 SLB10 VDD VSS sl_driver
xsl11 K11 SLEN SL11 SLB11 VDD VSS sl_driver
xsl12 K12 SLEN SL12 SLB12 VDD VSS sl_driver
xsl13 K13 SLEN SL13 SLB13 VDD VSS sl_driver
xsl14 K14 SLEN SL14 SLB14 VDD VSS sl_driver
xsl15 K15 SLEN SL15 SLB15 VDD VSS sl_driver

xdecoder WA3 WA2 WA1 WA0 WLEN WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 VDD VSS wl_decoder

xwd0 WD0 WLEN BLPREB BL0 BLB0 VDD VSS write_driver
xwd1 WD1 WLEN BLPREB BL1 BLB1 VDD VSS write_driver
xwd2 WD2 WLEN BLPREB BL2 BLB2 VDD VSS write_driver
xwd3 WD3 WLEN BLPREB BL3 BLB3 VDD VSS write_driver
xwd4 WD4 WLEN BLPREB BL4 BLB4 VDD VSS write_driver
xwd5 WD5 WLEN BLPREB BL5 BLB5 VDD VSS write_driver
xwd6 WD6 WLEN BLPREB BL6 BLB6 VDD VSS write_driver
xwd7 WD7 WLEN BLPREB BL7 BLB7 VDD VSS write_driver
xwd8 WD8 WLEN BLPREB BL8 BLB8 VDD VSS write_driver
xwd9 WD9 WLEN BLPREB BL9 BLB9 VDD VSS write_driver
xwd10 WD10 WLEN BLPREB BL10 BLB10 VDD VSS write_driver
xwd11 WD11 WLEN BLPREB BL11 BLB11 VDD VSS write_driver
xwd12 WD12 WLEN BLPREB BL12 BLB12 VDD VSS write_driver
xwd13 WD13 WLEN BLPREB BL13 BLB13 VDD VSS write_driver
xwd14 WD14 WLEN BLPREB BL14 BLB14 VDD VSS write_driver
xwd15 WD15 WLEN BLPREB BL15 BLB15 VDD VSS write_driver

xarray VDD VDDML_ROW VDDML_REPLICA VSS PREB M2R
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ ML0 ML1 ML2 ML3 ML4 ML5 ML6 ML7 ML8 ML9 ML10 ML11 ML12 ML13 ML14 ML15
+ cam_array

xref PREB REF VDDML_REF VSS ref_gen

* sense latches, a match when ML is below REF
xsa0 REF ML0 SAE MATCH0 MATCHB0 VDD VSS sense_latch
xsa1 REF ML1 SAE MATCH1 MATCHB1 VDD VSS sense_latch
xsa2 REF ML2 SAE MATCH2 MATCHB2 VDD VSS sense_latch
xsa3 REF ML3 SAE MATCH3 MATCHB3 VDD VSS sense_latch
xsa4 REF ML4 SAE MATCH4 MATCHB4 VDD VSS sense_latch
xsa5 REF ML5 SAE MATCH5 MATCHB5 VDD VSS sense_latch
xsa6 REF ML6 SAE MATCH6 MATCHB6 VDD VSS sense_latch
xsa7 REF ML7 SAE MATCH7 MATCHB7 VDD VSS sense_latch
xsa8 REF ML8 SAE MATCH8 MATCHB8 VDD VSS sense_latch
xsa9 REF ML9 SAE MATCH9 MATCHB9 VDD VSS sense_latch
xsa10 REF ML10 SAE MATCH10 MATCHB10 VDD VSS sense_latch
xsa11 REF ML11 SAE MATCH11 MATCHB11 VDD VSS sense_latch
xsa12 REF ML12 SAE MATCH12 MATCHB12 VDD VSS sense_latch
xsa13 REF ML13 SAE MATCH13 MATCHB13 VDD VSS sense_latch
xsa14 REF ML14 SAE MATCH14 MATCHB14 VDD VSS sense_latch
xsa15 REF ML15 SAE MATCH15 MATCHB15 VDD VSS sense_latch

* priority encoder on the latches' taps
xencoder MATCHB0 MATCHB1 MATCHB2 MATCHB3 MATCHB4 MATCHB5 MATCHB6 MATCHB7
+ MATCHB8 MATCHB9 MATCHB10 MATCHB11 MATCHB12 MATCHB13 MATCHB14 MATCHB15
+ HIT ADDR0 ADDR1 ADDR2 ADDR3 VDD VSS priority_encoder

* Wire estimates at 0.2 fF/um. REF and SAE run the 104 um latch column beside the
* drawn array; PREB's column part is in the extracted rows, so it takes only its 40 um
* across the periphery.
cw_ref REF VSS 21f
cw_sae SAE VSS 21f
cw_preb PREB VSS 10f
cw_m2r M2R VSS 10f
cw_slen SLEN VSS 16f
cw_wlen WLEN VSS 16f
cw_blpreb BLPREB VSS 16f
cw_gn GN VSS 16f

* The encoder sits at the middle of the 104 um latch column, so the farthest tap runs
* 52 um along it and 10 um across; every tap takes that 12 fF.
cw_matchb0 MATCHB0 VSS 12f
cw_matchb1 MATCHB1 VSS 12f
cw_matchb2 MATCHB2 VSS 12f
cw_matchb3 MATCHB3 VSS 12f
cw_matchb4 MATCHB4 VSS 12f
cw_matchb5 MATCHB5 VSS 12f
cw_matchb6 MATCHB6 VSS 12f
cw_matchb7 MATCHB7 VSS 12f
cw_matchb8 MATCHB8 VSS 12f
cw_matchb9 MATCHB9 VSS 12f
cw_matchb10 MATCHB10 VSS 12f
cw_matchb11 MATCHB11 VSS 12f
cw_matchb12 MATCHB12 VSS 12f
cw_matchb13 MATCHB13 VSS 12f
cw_matchb14 MATCHB14 VSS 12f
cw_matchb15 MATCHB15 VSS 12f

* encoder outputs, 40 um across the periphery
cw_hit HIT VSS 8f
cw_addr0 ADDR0 VSS 8f
cw_addr1 ADDR1 VSS 8f
cw_addr2 ADDR2 VSS 8f
cw_addr3 ADDR3 VSS 8f
.ends bulseg_core
