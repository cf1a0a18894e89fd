* ternary_array: 16 ternary words and the ternary replica row at the far end of the searchlines

* supplies lead the port list, since ngspice reads a port near the 100th place as a
* parameter when its name is also a parameter's (vdd)
.subckt ternary_array VDD VDDML VDDMLR VSS PREB M2R
+ RSL0 RSL1 RSL2 RSL3 RSL15 RSLB0 RSLB1 RSLB2 RSLB3 RSLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ ML0 ML1 ML2 ML3 ML4 ML5 ML6 ML7 ML8 ML9 ML10 ML11 ML12 ML13 ML14 ML15

* word 0 sits next to the searchline drivers
xw0 VDD VDDML VSS WL0 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML0 ternary_row
xw1 VDD VDDML VSS WL1 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML1 ternary_row
xw2 VDD VDDML VSS WL2 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML2 ternary_row
xw3 VDD VDDML VSS WL3 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML3 ternary_row
xw4 VDD VDDML VSS WL4 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML4 ternary_row
xw5 VDD VDDML VSS WL5 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML5 ternary_row
xw6 VDD VDDML VSS WL6 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML6 ternary_row
xw7 VDD VDDML VSS WL7 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML7 ternary_row
xw8 VDD VDDML VSS WL8 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML8 ternary_row
xw9 VDD VDDML VSS WL9 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML9 ternary_row
xw10 VDD VDDML VSS WL10 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML10 ternary_row
xw11 VDD VDDML VSS WL11 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML11 ternary_row
xw12 VDD VDDML VSS WL12 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML12 ternary_row
xw13 VDD VDDML VSS WL13 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML13 ternary_row
xw14 VDD VDDML VSS WL14 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML14 ternary_row
xw15 VDD VDDML VSS WL15 BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PREB ML15 ternary_row

* The replica's NAND bits and its far miss take the dummy columns' lines (RSL, RSLB),
* which no key mask reaches. Its bits 4 to 14 never conduct, so they stay on the key's
* lines, where they load each column by one compare gate as a word row does.
xreplica RSL0 RSL1 RSL2 RSL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 RSL15 RSLB0 RSLB1 RSLB2 RSLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 RSLB15
+ PREB M2R VDD VDDMLR VSS ternary_replica_row

* column wires, 17 rows of 6.1 um at 0.2 fF/um
cw_sl0 SL0 VSS 20.7f
cw_sl1 SL1 VSS 20.7f
cw_sl2 SL2 VSS 20.7f
cw_sl3 SL3 VSS 20.7f
cw_sl4 SL4 VSS 20.7f
cw_sl5 SL5 VSS 20.7f
cw_sl6 SL6 VSS 20.7f
cw_sl7 SL7 VSS 20.7f
cw_sl8 SL8 VSS 20.7f
cw_sl9 SL9 VSS 20.7f
cw_sl10 SL10 VSS 20.7f
cw_sl11 SL11 VSS 20.7f
cw_sl12 SL12 VSS 20.7f
cw_sl13 SL13 VSS 20.7f
cw_sl14 SL14 VSS 20.7f
cw_sl15 SL15 VSS 20.7f
cw_slb0 SLB0 VSS 20.7f
cw_slb1 SLB1 VSS 20.7f
cw_slb2 SLB2 VSS 20.7f
cw_slb3 SLB3 VSS 20.7f
cw_slb4 SLB4 VSS 20.7f
cw_slb5 SLB5 VSS 20.7f
cw_slb6 SLB6 VSS 20.7f
cw_slb7 SLB7 VSS 20.7f
cw_slb8 SLB8 VSS 20.7f
cw_slb9 SLB9 VSS 20.7f
cw_slb10 SLB10 VSS 20.7f
cw_slb11 SLB11 VSS 20.7f
cw_slb12 SLB12 VSS 20.7f
cw_slb13 SLB13 VSS 20.7f
cw_slb14 SLB14 VSS 20.7f
cw_slb15 SLB15 VSS 20.7f
cw_blx0 BLX0 VSS 20.7f
cw_blx1 BLX1 VSS 20.7f
cw_blx2 BLX2 VSS 20.7f
cw_blx3 BLX3 VSS 20.7f
cw_blx4 BLX4 VSS 20.7f
cw_blx5 BLX5 VSS 20.7f
cw_blx6 BLX6 VSS 20.7f
cw_blx7 BLX7 VSS 20.7f
cw_blx8 BLX8 VSS 20.7f
cw_blx9 BLX9 VSS 20.7f
cw_blx10 BLX10 VSS 20.7f
cw_blx11 BLX11 VSS 20.7f
cw_blx12 BLX12 VSS 20.7f
cw_blx13 BLX13 VSS 20.7f
cw_blx14 BLX14 VSS 20.7f
cw_blx15 BLX15 VSS 20.7f
cw_blxb0 BLXB0 VSS 20.7f
cw_blxb1 BLXB1 VSS 20.7f
cw_blxb2 BLXB2 VSS 20.7f
cw_blxb3 BLXB3 VSS 20.7f
cw_blxb4 BLXB4 VSS 20.7f
cw_blxb5 BLXB5 VSS 20.7f
cw_blxb6 BLXB6 VSS 20.7f
cw_blxb7 BLXB7 VSS 20.7f
cw_blxb8 BLXB8 VSS 20.7f
cw_blxb9 BLXB9 VSS 20.7f
cw_blxb10 BLXB10 VSS 20.7f
cw_blxb11 BLXB11 VSS 20.7f
cw_blxb12 BLXB12 VSS 20.7f
cw_blxb13 BLXB13 VSS 20.7f
cw_blxb14 BLXB14 VSS 20.7f
cw_blxb15 BLXB15 VSS 20.7f
cw_bly0 BLY0 VSS 20.7f
cw_bly1 BLY1 VSS 20.7f
cw_bly2 BLY2 VSS 20.7f
cw_bly3 BLY3 VSS 20.7f
cw_bly4 BLY4 VSS 20.7f
cw_bly5 BLY5 VSS 20.7f
cw_bly6 BLY6 VSS 20.7f
cw_bly7 BLY7 VSS 20.7f
cw_bly8 BLY8 VSS 20.7f
cw_bly9 BLY9 VSS 20.7f
cw_bly10 BLY10 VSS 20.7f
cw_bly11 BLY11 VSS 20.7f
cw_bly12 BLY12 VSS 20.7f
cw_bly13 BLY13 VSS 20.7f
cw_bly14 BLY14 VSS 20.7f
cw_bly15 BLY15 VSS 20.7f
cw_blyb0 BLYB0 VSS 20.7f
cw_blyb1 BLYB1 VSS 20.7f
cw_blyb2 BLYB2 VSS 20.7f
cw_blyb3 BLYB3 VSS 20.7f
cw_blyb4 BLYB4 VSS 20.7f
cw_blyb5 BLYB5 VSS 20.7f
cw_blyb6 BLYB6 VSS 20.7f
cw_blyb7 BLYB7 VSS 20.7f
cw_blyb8 BLYB8 VSS 20.7f
cw_blyb9 BLYB9 VSS 20.7f
cw_blyb10 BLYB10 VSS 20.7f
cw_blyb11 BLYB11 VSS 20.7f
cw_blyb12 BLYB12 VSS 20.7f
cw_blyb13 BLYB13 VSS 20.7f
cw_blyb14 BLYB14 VSS 20.7f
cw_blyb15 BLYB15 VSS 20.7f
.ends ternary_array
