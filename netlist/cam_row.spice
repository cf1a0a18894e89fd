* cam_row: one 16-bit word, NAND segment bits 0 to 3, NOR segment bits 4 to 15

.subckt cam_row WL BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PREB ML VDD VDDML VSS

* NAND segment, bit 0 at the ground end; C4 is M1
xb0 BL0 BLB0 WL SL0 SLB0 C1 VSS VDD VSS cam10t
xb1 BL1 BLB1 WL SL1 SLB1 C2 C1 VDD VSS cam10t
xb2 BL2 BLB2 WL SL2 SLB2 C3 C2 VDD VSS cam10t
xb3 BL3 BLB3 WL SL3 SLB3 M1 C3 VDD VSS cam10t

* NOR segment between M2 and its tail VG
xb4 BL4 BLB4 WL SL4 SLB4 M2 VG VDD VSS cam10t
xb5 BL5 BLB5 WL SL5 SLB5 M2 VG VDD VSS cam10t
xb6 BL6 BLB6 WL SL6 SLB6 M2 VG VDD VSS cam10t
xb7 BL7 BLB7 WL SL7 SLB7 M2 VG VDD VSS cam10t
xb8 BL8 BLB8 WL SL8 SLB8 M2 VG VDD VSS cam10t
xb9 BL9 BLB9 WL SL9 SLB9 M2 VG VDD VSS cam10t
xb10 BL10 BLB10 WL SL10 SLB10 M2 VG VDD VSS cam10t
xb11 BL11 BLB11 WL SL11 SLB11 M2 VG VDD VSS cam10t
xb12 BL12 BLB12 WL SL12 SLB12 M2 VG VDD VSS cam10t
xb13 BL13 BLB13 WL SL13 SLB13 M2 VG VDD VSS cam10t
xb14 BL14 BLB14 WL SL14 SLB14 M2 VG VDD VSS cam10t
xb15 BL15 BLB15 WL SL15 SLB15 M2 VG VDD VSS cam10t

xctrl PREB M1 C1 C2 C3 M2 VG ML VDDML VSS ml_ctrl
.ends cam_row
