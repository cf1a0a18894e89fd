* ternary_write_port: the 16 ternary write drivers with their bitline precharge

* supplies lead the port list, since ngspice reads a port near the 100th place as a
* parameter when its name is also a parameter's (vdd)
.subckt ternary_write_port VDD VSS WLEN BLPREB
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ WM0 WM1 WM2 WM3 WM4 WM5 WM6 WM7 WM8 WM9 WM10 WM11 WM12 WM13 WM14 WM15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15

* write drivers; a don't care is X=1 Y=1 in the NAND columns and X=0 Y=0 in the NOR columns
xwd0 WD0 WM0 VDD WLEN BLPREB BLX0 BLXB0 BLY0 BLYB0 VDD VSS ternary_write_driver
xwd1 WD1 WM1 VDD WLEN BLPREB BLX1 BLXB1 BLY1 BLYB1 VDD VSS ternary_write_driver
xwd2 WD2 WM2 VDD WLEN BLPREB BLX2 BLXB2 BLY2 BLYB2 VDD VSS ternary_write_driver
xwd3 WD3 WM3 VDD WLEN BLPREB BLX3 BLXB3 BLY3 BLYB3 VDD VSS ternary_write_driver
xwd4 WD4 WM4 VSS WLEN BLPREB BLX4 BLXB4 BLY4 BLYB4 VDD VSS ternary_write_driver
xwd5 WD5 WM5 VSS WLEN BLPREB BLX5 BLXB5 BLY5 BLYB5 VDD VSS ternary_write_driver
xwd6 WD6 WM6 VSS WLEN BLPREB BLX6 BLXB6 BLY6 BLYB6 VDD VSS ternary_write_driver
xwd7 WD7 WM7 VSS WLEN BLPREB BLX7 BLXB7 BLY7 BLYB7 VDD VSS ternary_write_driver
xwd8 WD8 WM8 VSS WLEN BLPREB BLX8 BLXB8 BLY8 BLYB8 VDD VSS ternary_write_driver
xwd9 WD9 WM9 VSS WLEN BLPREB BLX9 BLXB9 BLY9 BLYB9 VDD VSS ternary_write_driver
xwd10 WD10 WM10 VSS WLEN BLPREB BLX10 BLXB10 BLY10 BLYB10 VDD VSS ternary_write_driver
xwd11 WD11 WM11 VSS WLEN BLPREB BLX11 BLXB11 BLY11 BLYB11 VDD VSS ternary_write_driver
xwd12 WD12 WM12 VSS WLEN BLPREB BLX12 BLXB12 BLY12 BLYB12 VDD VSS ternary_write_driver
xwd13 WD13 WM13 VSS WLEN BLPREB BLX13 BLXB13 BLY13 BLYB13 VDD VSS ternary_write_driver
xwd14 WD14 WM14 VSS WLEN BLPREB BLX14 BLXB14 BLY14 BLYB14 VDD VSS ternary_write_driver
xwd15 WD15 WM15 VSS WLEN BLPREB BLX15 BLXB15 BLY15 BLYB15 VDD VSS ternary_write_driver
.ends ternary_write_port
