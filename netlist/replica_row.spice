* replica_row: race replica, NAND bits always match and NOR bit 15 always misses

.subckt replica_row SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PREB REF M2R VDD VDDML VSS

* NAND segment, as cam_row
xb0 SL0 SLB0 C1 VSS VDD VSS cam_tie1
xb1 SL1 SLB1 C2 C1 VDD VSS cam_tie1
xb2 SL2 SLB2 C3 C2 VDD VSS cam_tie1
xb3 SL3 SLB3 M1 C3 VDD VSS cam_tie1

* NOR segment: inner nodes of bits 4 to 14 never join M2R, bit 15 is the far miss
xb4 SL4 SLB4 M2R VG VDD VSS cam_tie0
xb5 SL5 SLB5 M2R VG VDD VSS cam_tie0
xb6 SL6 SLB6 M2R VG VDD VSS cam_tie0
xb7 SL7 SLB7 M2R VG VDD VSS cam_tie0
xb8 SL8 SLB8 M2R VG VDD VSS cam_tie0
xb9 SL9 SLB9 M2R VG VDD VSS cam_tie0
xb10 SL10 SLB10 M2R VG VDD VSS cam_tie0
xb11 SL11 SLB11 M2R VG VDD VSS cam_tie0
xb12 SL12 SLB12 M2R VG VDD VSS cam_tie0
xb13 SL13 SLB13 M2R VG VDD VSS cam_tie0
xb14 SL14 SLB14 M2R VG VDD VSS cam_tie0
xb15 SL15 SLB15 M2R VG VDD VSS cam_tie1

xctrl PREB M1 C1 C2 C3 M2R VG REF VDDML VSS replica_ctrl

* wire estimates, as cam_row
cw_m1 M1 VSS 3.2f
cw_c1 C1 VSS 1.6f
cw_c2 C2 VSS 2.4f
cw_c3 C3 VSS 3.2f
cw_m2 M2R VSS 12.8f
cw_vg VG VSS 12.8f

cw_sl0 SL0 VSS 0.6f
cw_slb0 SLB0 VSS 0.6f
cw_sl1 SL1 VSS 0.6f
cw_slb1 SLB1 VSS 0.6f
cw_sl2 SL2 VSS 0.6f
cw_slb2 SLB2 VSS 0.6f
cw_sl3 SL3 VSS 0.6f
cw_slb3 SLB3 VSS 0.6f
cw_sl4 SL4 VSS 0.6f
cw_slb4 SLB4 VSS 0.6f
cw_sl5 SL5 VSS 0.6f
cw_slb5 SLB5 VSS 0.6f
cw_sl6 SL6 VSS 0.6f
cw_slb6 SLB6 VSS 0.6f
cw_sl7 SL7 VSS 0.6f
cw_slb7 SLB7 VSS 0.6f
cw_sl8 SL8 VSS 0.6f
cw_slb8 SLB8 VSS 0.6f
cw_sl9 SL9 VSS 0.6f
cw_slb9 SLB9 VSS 0.6f
cw_sl10 SL10 VSS 0.6f
cw_slb10 SLB10 VSS 0.6f
cw_sl11 SL11 VSS 0.6f
cw_slb11 SLB11 VSS 0.6f
cw_sl12 SL12 VSS 0.6f
cw_slb12 SLB12 VSS 0.6f
cw_sl13 SL13 VSS 0.6f
cw_slb13 SLB13 VSS 0.6f
cw_sl14 SL14 VSS 0.6f
cw_slb14 SLB14 VSS 0.6f
cw_sl15 SL15 VSS 0.6f
cw_slb15 SLB15 VSS 0.6f
.ends replica_row
