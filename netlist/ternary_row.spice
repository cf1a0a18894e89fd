* ternary_row: one 16-bit ternary word, NAND segment bits 0 to 3, NOR segment bits 4 to 15

* supplies lead the port list, since ngspice reads a port near the 100th place as a
* parameter when its name is also a parameter's (vdd)
.subckt ternary_row VDD VDDML VSS WL
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PREB ML

* NAND segment, bit 0 at the ground end
xb0 BLX0 BLXB0 BLY0 BLYB0 WL SL0 SLB0 C1 VSS VDD VSS cam16t
xb1 BLX1 BLXB1 BLY1 BLYB1 WL SL1 SLB1 C2 C1 VDD VSS cam16t
xb2 BLX2 BLXB2 BLY2 BLYB2 WL SL2 SLB2 C3 C2 VDD VSS cam16t
xb3 BLX3 BLXB3 BLY3 BLYB3 WL SL3 SLB3 M1 C3 VDD VSS cam16t

* NOR segment between M2 and its tail VG
xb4 BLX4 BLXB4 BLY4 BLYB4 WL SL4 SLB4 M2 VG VDD VSS cam16t
xb5 BLX5 BLXB5 BLY5 BLYB5 WL SL5 SLB5 M2 VG VDD VSS cam16t
xb6 BLX6 BLXB6 BLY6 BLYB6 WL SL6 SLB6 M2 VG VDD VSS cam16t
xb7 BLX7 BLXB7 BLY7 BLYB7 WL SL7 SLB7 M2 VG VDD VSS cam16t
xb8 BLX8 BLXB8 BLY8 BLYB8 WL SL8 SLB8 M2 VG VDD VSS cam16t
xb9 BLX9 BLXB9 BLY9 BLYB9 WL SL9 SLB9 M2 VG VDD VSS cam16t
xb10 BLX10 BLXB10 BLY10 BLYB10 WL SL10 SLB10 M2 VG VDD VSS cam16t
xb11 BLX11 BLXB11 BLY11 BLYB11 WL SL11 SLB11 M2 VG VDD VSS cam16t
xb12 BLX12 BLXB12 BLY12 BLYB12 WL SL12 SLB12 M2 VG VDD VSS cam16t
xb13 BLX13 BLXB13 BLY13 BLYB13 WL SL13 SLB13 M2 VG VDD VSS cam16t
xb14 BLX14 BLXB14 BLY14 BLYB14 WL SL14 SLB14 M2 VG VDD VSS cam16t
xb15 BLX15 BLXB15 BLY15 BLYB15 WL SL15 SLB15 M2 VG VDD VSS cam16t

xctrl PREB M1 C1 C2 C3 M2 VG ML VDDML VSS ternary_ml_ctrl

* Wire estimates. cam16t is taken as 6.1 um wide (two of cam10t's storage strips side
* by side over one compare strip), so every row track is about twice as long as in
* cam_row. A node gets what the extracted cam_row adds to its schematic (both measured
* at 1 GHz with the node at half the supply), which holds the cells' risers and contacts
* and the track, plus 0.2 fF/um for the added track up to its farthest cell. WL crosses
* two storage strips a cell and takes twice cam_row's. ML leaves the controller on its
* far side from the cells and keeps cam_row's estimate.
*   node   cam_row   added track   estimate
*   C1     3.5 fF     4.6 um        4.4 fF
*   C2     4.3 fF     7.6 um        5.8 fF
*   C3     5.0 fF    10.7 um        7.1 fF
*   M1     5.9 fF    10.7 um        8.0 fF
*   M2    13.4 fF    47.3 um       22.9 fF
*   VG    17.7 fF    47.3 um       27.2 fF
*   WL    20.4 fF                  40.8 fF
*   ML     3.5 fF                   3.5 fF
cw_c1 C1 VSS 4.4f
cw_c2 C2 VSS 5.8f
cw_c3 C3 VSS 7.1f
cw_m1 M1 VSS 8.0f
cw_m2 M2 VSS 22.9f
cw_vg VG VSS 27.2f
cw_wl WL VSS 40.8f
cw_ml ML VSS 3.5f
.ends ternary_row
