* seastore: 16 x 16 macro body, driven by the sequencer's flops and phase enables
.subckt seastore PRE_I WLEN_I WR_I RD_I AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7
+ DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS VDDL

* timing lines
xctrl PRE_I WLEN_I WR_I RD_I RSO PRE_N WLEN CLP WEN LEN RWLEN VSENSE VDD VSS ctrl

* latch timing
xreplica RWLEN PRE_N RSO VSENSE VDD VSS replica

* row decoder
xrowdec AQ0 AQ1 AQ2 AQ3 WLEN CLP WL0 WL1
+ WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 WSEL0 WSEL1
+ WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9
+ WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15 VDD VSS
+ rowdec

* row supply switches and row wells
xrowsw0 WSEL0 VDDC0 VDD VDDL VSS rowsw
xrowwell0 VDDC0 VSS rowwell
xrowsw1 WSEL1 VDDC1 VDD VDDL VSS rowsw
xrowwell1 VDDC1 VSS rowwell
xrowsw2 WSEL2 VDDC2 VDD VDDL VSS rowsw
xrowwell2 VDDC2 VSS rowwell
xrowsw3 WSEL3 VDDC3 VDD VDDL VSS rowsw
xrowwell3 VDDC3 VSS rowwell
xrowsw4 WSEL4 VDDC4 VDD VDDL VSS rowsw
xrowwell4 VDDC4 VSS rowwell
xrowsw5 WSEL5 VDDC5 VDD VDDL VSS rowsw
xrowwell5 VDDC5 VSS rowwell
xrowsw6 WSEL6 VDDC6 VDD VDDL VSS rowsw
xrowwell6 VDDC6 VSS rowwell
xrowsw7 WSEL7 VDDC7 VDD VDDL VSS rowsw
xrowwell7 VDDC7 VSS rowwell
xrowsw8 WSEL8 VDDC8 VDD VDDL VSS rowsw
xrowwell8 VDDC8 VSS rowwell
xrowsw9 WSEL9 VDDC9 VDD VDDL VSS rowsw
xrowwell9 VDDC9 VSS rowwell
xrowsw10 WSEL10 VDDC10 VDD VDDL VSS rowsw
xrowwell10 VDDC10 VSS rowwell
xrowsw11 WSEL11 VDDC11 VDD VDDL VSS rowsw
xrowwell11 VDDC11 VSS rowwell
xrowsw12 WSEL12 VDDC12 VDD VDDL VSS rowsw
xrowwell12 VDDC12 VSS rowwell
xrowsw13 WSEL13 VDDC13 VDD VDDL VSS rowsw
xrowwell13 VDDC13 VSS rowwell
xrowsw14 WSEL14 VDDC14 VDD VDDL VSS rowsw
xrowwell14 VDDC14 VSS rowwell
xrowsw15 WSEL15 VDDC15 VDD VDDL VSS rowsw
xrowwell15 VDDC15 VSS rowwell

* columns
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ0 SO0 VSENSE VDD VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ1 SO1 VSENSE VDD VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ2 SO2 VSENSE VDD VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ3 SO3 VSENSE VDD VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ4 SO4 VSENSE VDD VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ5 SO5 VSENSE VDD VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ6 SO6 VSENSE VDD VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ7 SO7 VSENSE VDD VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ8 SO8 VSENSE VDD VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ9 SO9 VSENSE VDD VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ10 SO10 VSENSE VDD VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ11 SO11 VSENSE VDD VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ12 SO12 VSENSE VDD VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ13 SO13 VSENSE VDD VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ14 SO14 VSENSE VDD VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7
+ VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN DQ15 SO15 VSENSE VDD VSS column

* output latches
xdout0 SO0 LEN DOUT0 VDD VSS doutlatch
xdout1 SO1 LEN DOUT1 VDD VSS doutlatch
xdout2 SO2 LEN DOUT2 VDD VSS doutlatch
xdout3 SO3 LEN DOUT3 VDD VSS doutlatch
xdout4 SO4 LEN DOUT4 VDD VSS doutlatch
xdout5 SO5 LEN DOUT5 VDD VSS doutlatch
xdout6 SO6 LEN DOUT6 VDD VSS doutlatch
xdout7 SO7 LEN DOUT7 VDD VSS doutlatch
xdout8 SO8 LEN DOUT8 VDD VSS doutlatch
xdout9 SO9 LEN DOUT9 VDD VSS doutlatch
xdout10 SO10 LEN DOUT10 VDD VSS doutlatch
xdout11 SO11 LEN DOUT11 VDD VSS doutlatch
xdout12 SO12 LEN DOUT12 VDD VSS doutlatch
xdout13 SO13 LEN DOUT13 VDD VSS doutlatch
xdout14 SO14 LEN DOUT14 VDD VSS doutlatch
xdout15 SO15 LEN DOUT15 VDD VSS doutlatch
.ends seastore
