* column: sixteen 5T cells on one bitline with precharge, write driver and sense
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PRE_N WEN D SO VSENSE VDD VSS

* cells
xcell0 BL WL0 VDDC0 VSS bitcell5t
xcell1 BL WL1 VDDC1 VSS bitcell5t
xcell2 BL WL2 VDDC2 VSS bitcell5t
xcell3 BL WL3 VDDC3 VSS bitcell5t
xcell4 BL WL4 VDDC4 VSS bitcell5t
xcell5 BL WL5 VDDC5 VSS bitcell5t
xcell6 BL WL6 VDDC6 VSS bitcell5t
xcell7 BL WL7 VDDC7 VSS bitcell5t
xcell8 BL WL8 VDDC8 VSS bitcell5t
xcell9 BL WL9 VDDC9 VSS bitcell5t
xcell10 BL WL10 VDDC10 VSS bitcell5t
xcell11 BL WL11 VDDC11 VSS bitcell5t
xcell12 BL WL12 VDDC12 VSS bitcell5t
xcell13 BL WL13 VDDC13 VSS bitcell5t
xcell14 BL WL14 VDDC14 VSS bitcell5t
xcell15 BL WL15 VDDC15 VSS bitcell5t

* bitline periphery
xpre BL PRE_N VDD precharge
xwrite D WEN BL VDD VSS wrdriver
xsense BL SO VSENSE VDD VSS sense

.ends column
