* bulseg_ternary: 16x16 ternary hybrid NAND/NOR CAM macro

* supplies lead the port lists, since ngspice reads a port near the 100th place as a
* parameter when its name is also a parameter's (vdd)
.subckt bulseg_ternary VDD VDDML VSS CLK WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7 WMASK8 WMASK9 WMASK10 WMASK11 WMASK12 WMASK13 WMASK14 WMASK15
+ SE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ KMASK0 KMASK1 KMASK2 KMASK3 KMASK4 KMASK5 KMASK6 KMASK7 KMASK8 KMASK9 KMASK10 KMASK11 KMASK12 KMASK13 KMASK14 KMASK15
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 HIT ADDR0 ADDR1 ADDR2 ADDR3
xcore VDD VDDML VDDML VDDML VDDML VSS CLK WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7 WMASK8 WMASK9 WMASK10 WMASK11 WMASK12 WMASK13 WMASK14 WMASK15 SE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 KMASK0 KMASK1 KMASK2 KMASK3 KMASK4 KMASK5 KMASK6 KMASK7 KMASK8 KMASK9 KMASK10 KMASK11 KMASK12 KMASK13 KMASK14 KMASK15 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 HIT ADDR0 ADDR1 ADDR2 ADDR3 bulseg_ternary_core
.ends bulseg_ternary

* The core keeps the four VDDML branches apart (word rows, replica row, REF generator,
* PREB drivers), so that a power bench can split the matchline energy by branch.
.subckt bulseg_ternary_core VDD VDDML_ROW VDDML_REPLICA VDDML_REF VDDML_PREB VSS
+ CLK WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ WMASK0 WMASK1 WMASK2 WMASK3 WMASK4 WMASK5 WMASK6 WMASK7 WMASK8 WMASK9 WMASK10 WMASK11 WMASK12 WMASK13 WMASK14 WMASK15
+ SE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ KMASK0 KMASK1 KMASK2 KMASK3 KMASK4 KMASK5 KMASK6 KMASK7 KMASK8 KMASK9 KMASK10 KMASK11 KMASK12 KMASK13 KMASK14 KMASK15
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 HIT ADDR0 ADDR1 ADDR2 ADDR3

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
xlkm0 KMASK0 GN KM0 VDD VSS in_latch
xlkm1 KMASK1 GN KM1 VDD VSS in_latch
xlkm2 KMASK2 GN KM2 VDD VSS in_latch
xlkm3 KMASK3 GN KM3 VDD VSS in_latch
xlkm4 KMASK4 GN KM4 VDD VSS in_latch
xlkm5 KMASK5 GN KM5 VDD VSS in_latch
xlkm6 KMASK6 GN KM6 VDD VSS in_latch
xlkm7 KMASK7 GN KM7 VDD VSS in_latch
xlkm8 KMASK8 GN KM8 VDD VSS in_latch
xlkm9 KMASK9 GN KM9 VDD VSS in_latch
xlkm10 KMASK10 GN KM10 VDD VSS in_latch
xlkm11 KMASK11 GN KM11 VDD VSS in_latch
xlkm12 KMASK12 GN KM12 VDD VSS in_latch
xlkm13 KMASK13 GN KM13 VDD VSS in_latch
xlkm14 KMASK14 GN KM14 VDD VSS in_latch
xlkm15 KMASK15 GN KM15 VDD VSS in_latch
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
xlwm0 WMASK0 GN WM0 VDD VSS in_latch
xlwm1 WMASK1 GN WM1 VDD VSS in_latch
xlwm2 WMASK2 GN WM2 VDD VSS in_latch
xlwm3 WMASK3 GN WM3 VDD VSS in_latch
xlwm4 WMASK4 GN WM4 VDD VSS in_latch
xlwm5 WMASK5 GN WM5 VDD VSS in_latch
xlwm6 WMASK6 GN WM6 VDD VSS in_latch
xlwm7 WMASK7 GN WM7 VDD VSS in_latch
xlwm8 WMASK8 GN WM8 VDD VSS in_latch
xlwm9 WMASK9 GN WM9 VDD VSS in_latch
xlwm10 WMASK10 GN WM10 VDD VSS in_latch
xlwm11 WMASK11 GN WM11 VDD VSS in_latch
xlwm12 WMASK12 GN WM12 VDD VSS in_latch
xlwm13 WMASK13 GN WM13 VDD VSS in_latch
xlwm14 WMASK14 GN WM14 VDD VSS in_latch
xlwm15 WMASK15 GN WM15 VDD VSS in_latch

xtiming CLK SEL WEL M2R DSL PREB SLEN WLEN BLPREB SAE GN VDD VDDML_PREB VSS timing_ctrl

* dummy searchline: a driver that follows SLEN into one column's load, so that
* precharge starts only once the real searchlines are off
xdsl VDD SLEN DSL DSLX VDD VSS sl_driver
* 17 compare gates of 1.5 um and a ternary column's wire
xdsl_load VSS DSL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=25.5 nf=1 ad=7.4 as=7.4 pd=51.6 ps=51.6
cw_dsl DSL VSS 20.7f

* the replica's searchlines, never masked
xdc0 SLEN RSL0 RSLB0 VDD VSS ternary_dummy_column
xdc1 SLEN RSL1 RSLB1 VDD VSS ternary_dummy_column
xdc2 SLEN RSL2 RSLB2 VDD VSS ternary_dummy_column
xdc3 SLEN RSL3 RSLB3 VDD VSS ternary_dummy_column
xdc15 SLEN RSL15 RSLB15 VDD VSS ternary_dummy_column

* Searchline drivers. A masked bit drives both lines high in the NAND columns and low
* in the NOR columns, and the NAND columns take the pair swapped, so a match conducts there.
xsl0 K0 KM0 VDD SLEN SLB0 SL0 VDD VSS ternary_sl_driver
xsl1 K1 KM1 VDD SLEN SLB1 SL1 VDD VSS ternary_sl_driver
xsl2 K2 KM2 VDD SLEN SLB2 SL2 VDD VSS ternary_sl_driver
xsl3 K3 KM3 VDD SLEN SLB3 SL3 VDD VSS ternary_sl_driver
xsl4 K4 KM4 VSS SLEN SL4 SLB4 VDD VSS ternary_sl_driver
xsl5 K5 KM5 VSS SLEN SL5 SLB5 VDD VSS ternary_sl_driver
xsl6 K6 KM6 VSS SLEN SL6 SLB6 VDD VSS ternary_sl_driver
xsl7 K7 KM7 VSS SLEN SL7 SLB7 VDD VSS ternary_sl_driver
xsl8 K8 KM8 VSS SLEN SL8 SLB8 VDD VSS ternary_sl_driver
xsl9 K9 KM9 VSS SLEN SL9 SLB9 VDD VSS ternary_sl_driver
xsl10 K10 KM10 VSS SLEN SL10 SLB10 VDD VSS ternary_sl_driver
xsl11 K11 KM11 VSS SLEN SL11 SLB11 VDD VSS ternary_sl_driver
xsl12 K12 KM12 VSS SLEN SL12 SLB12 VDD VSS ternary_sl_driver
xsl13 K13 KM13 VSS SLEN SL13 SLB13 VDD VSS ternary_sl_driver
xsl14 K14 KM14 VSS SLEN SL14 SLB14 VDD VSS ternary_sl_driver
xsl15 K15 KM15 VSS SLEN SL15 SLB15 VDD VSS ternary_sl_driver

xdecoder WA3 WA2 WA1 WA0 WLEN WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 VDD VSS wl_decoder

* write drivers; the NAND and NOR columns take their don't-care levels inside
xwrite VDD VSS WLEN BLPREB
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ WM0 WM1 WM2 WM3 WM4 WM5 WM6 WM7 WM8 WM9 WM10 WM11 WM12 WM13 WM14 WM15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ ternary_write_port

xarray VDD VDDML_ROW VDDML_REPLICA VSS PREB M2R
+ RSL0 RSL1 RSL2 RSL3 RSL15 RSLB0 RSLB1 RSLB2 RSLB3 RSLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ ML0 ML1 ML2 ML3 ML4 ML5 ML6 ML7 ML8 ML9 ML10 ML11 ML12 ML13 ML14 ML15
+ ternary_array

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

* Wire estimates at 0.2 fF/um. REF and SAE run the 104 um latch column, as in the binary
* macro. PREB runs that column too, which the schematic rows leave out, and 40 um across
* the periphery. SLEN, WLEN, BLPREB and GN run along the 111 um ternary row and about
* 20 um more across the periphery.
cw_ref REF VSS 21f
cw_sae SAE VSS 21f
cw_preb PREB VSS 31f
cw_m2r M2R VSS 10f
cw_slen SLEN VSS 26f
cw_wlen WLEN VSS 26f
cw_blpreb BLPREB VSS 26f
cw_gn GN VSS 26f

* The encoder sits at the middle of the 104 um latch column, as in the binary macro, so
* the farthest tap runs 52 um along it and 10 um across; every tap takes that 12 fF.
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
.ends bulseg_ternary_core
