* ternary_replica_row: race replica of a ternary row, NAND bits always match and NOR bit 15 always misses

* The tie cells are cam_tie1 and cam_tie0 themselves: a cam16t compare stack is
* cam10t's, and only its pitch differs, which the wire estimates below carry. The
* array feeds bits 0 to 3 and 15 from dummy columns that no key mask reaches.
.subckt ternary_replica_row SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PREB M2R VDD VDDML VSS

* NAND segment, as ternary_row
xb0 SL0 SLB0 C1 VSS VDD VSS cam_tie1
xb1 SL1 SLB1 C2 C1 VDD VSS cam_tie1
xb2 SL2 SLB2 C3 C2 VDD VSS cam_tie1
xb3 SL3 SLB3 M1 C3 VDD VSS cam_tie1

* NOR segment: bits 4 to 14 never join M2R, bit 15 is the far miss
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

xctrl PREB M1 C1 C2 C3 M2R VG VDDML VSS ternary_replica_ctrl

* Wire estimates as ternary_row's, from what the extracted replica_row adds to its own
* schematic (C1 2.0, C2 4.3, C3 5.0, M1 5.1, VG 13.2 fF), so that the replica keeps the
* drawn binary replica's relation to its row. M2R takes ternary_row's M2.
cw_c1 C1 VSS 2.9f
cw_c2 C2 VSS 5.8f
cw_c3 C3 VSS 7.1f
cw_m1 M1 VSS 7.2f
cw_m2r M2R VSS 22.9f
cw_vg VG VSS 22.7f
.ends ternary_replica_row
