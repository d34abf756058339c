* row decoder with wordline and row-select drivers
.subckt rowdec A0 A1 A2 A3 WLEN CLP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15 VDD VSS

* address complements
XPA0 AB0 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ small, keeps the address pin load low
XNA0 AB0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the address pin load low
XPA1 AB1 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ small, keeps the address pin load low
XNA1 AB1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the address pin load low
XPA2 AB2 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ small, keeps the address pin load low
XNA2 AB2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the address pin load low
XPA3 AB3 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ small, keeps the address pin load low
XNA3 AB3 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the address pin load low

* predecode of A1 and A0
XPPL0a PLB0 AB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XPPL0b PLB0 AB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XNPL0a PLB0 AB0 PSL0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XNPL0b PSL0 AB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XPQL0 PL0 PLB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ eight row gates and the line along the decoder, high Vt as it is off in standby
XNQL0 PL0 PLB0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight row gates and the line along the decoder
CPL0 PL0 VSS 12f $ predecode line, 60 um
XPPL1a PLB1 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XPPL1b PLB1 AB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XNPL1a PLB1 A0 PSL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XNPL1b PSL1 AB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XPQL1 PL1 PLB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ eight row gates and the line along the decoder, high Vt as it is off in standby
XNQL1 PL1 PLB1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight row gates and the line along the decoder
CPL1 PL1 VSS 12f $ predecode line, 60 um
XPPL2a PLB2 AB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XPPL2b PLB2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XNPL2a PLB2 AB0 PSL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XNPL2b PSL2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XPQL2 PL2 PLB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ eight row gates and the line along the decoder, high Vt as it is off in standby
XNQL2 PL2 PLB2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight row gates and the line along the decoder
CPL2 PL2 VSS 12f $ predecode line, 60 um
XPPL3a PLB3 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XPPL3b PLB3 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XNPL3a PLB3 A0 PSL3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XNPL3b PSL3 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XPQL3 PL3 PLB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ eight row gates and the line along the decoder, high Vt as it is off in standby
XNQL3 PL3 PLB3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight row gates and the line along the decoder
CPL3 PL3 VSS 12f $ predecode line, 60 um

* predecode of A3 and A2
XPPH0a PHB0 AB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XPPH0b PHB0 AB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XNPH0a PHB0 AB2 PSH0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XNPH0b PSH0 AB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XPQH0 PH0 PHB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ eight row gates and the line along the decoder, high Vt as it is off in standby
XNQH0 PH0 PHB0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight row gates and the line along the decoder
CPH0 PH0 VSS 12f $ predecode line, 60 um
XPPH1a PHB1 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XPPH1b PHB1 AB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XNPH1a PHB1 A2 PSH1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XNPH1b PSH1 AB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XPQH1 PH1 PHB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ eight row gates and the line along the decoder, high Vt as it is off in standby
XNQH1 PH1 PHB1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight row gates and the line along the decoder
CPH1 PH1 VSS 12f $ predecode line, 60 um
XPPH2a PHB2 AB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XPPH2b PHB2 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XNPH2a PHB2 AB2 PSH2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XNPH2b PSH2 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XPQH2 PH2 PHB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ eight row gates and the line along the decoder, high Vt as it is off in standby
XNQH2 PH2 PHB2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight row gates and the line along the decoder
CPH2 PH2 VSS 12f $ predecode line, 60 um
XPPH3a PHB3 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XPPH3b PHB3 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the line inverter
XNPH3a PHB3 A2 PSH3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XNPH3b PSH3 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
XPQH3 PH3 PHB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ eight row gates and the line along the decoder, high Vt as it is off in standby
XNQH3 PH3 PHB3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight row gates and the line along the decoder
CPH3 PH3 VSS 12f $ predecode line, 60 um

* enable lines along the decoder
CWLEN WLEN VSS 12f $ 60 um
CCLP CLP VSS 12f $ 60 um

* row gates and drivers
xrow0 WLEN CLP PL0 PH0 WL0 WSEL0 VDD VSS rowdrv
xrow1 WLEN CLP PL1 PH0 WL1 WSEL1 VDD VSS rowdrv
xrow2 WLEN CLP PL2 PH0 WL2 WSEL2 VDD VSS rowdrv
xrow3 WLEN CLP PL3 PH0 WL3 WSEL3 VDD VSS rowdrv
xrow4 WLEN CLP PL0 PH1 WL4 WSEL4 VDD VSS rowdrv
xrow5 WLEN CLP PL1 PH1 WL5 WSEL5 VDD VSS rowdrv
xrow6 WLEN CLP PL2 PH1 WL6 WSEL6 VDD VSS rowdrv
xrow7 WLEN CLP PL3 PH1 WL7 WSEL7 VDD VSS rowdrv
xrow8 WLEN CLP PL0 PH2 WL8 WSEL8 VDD VSS rowdrv
xrow9 WLEN CLP PL1 PH2 WL9 WSEL9 VDD VSS rowdrv
xrow10 WLEN CLP PL2 PH2 WL10 WSEL10 VDD VSS rowdrv
xrow11 WLEN CLP PL3 PH2 WL11 WSEL11 VDD VSS rowdrv
xrow12 WLEN CLP PL0 PH3 WL12 WSEL12 VDD VSS rowdrv
xrow13 WLEN CLP PL1 PH3 WL13 WSEL13 VDD VSS rowdrv
xrow14 WLEN CLP PL2 PH3 WL14 WSEL14 VDD VSS rowdrv
xrow15 WLEN CLP PL3 PH3 WL15 WSEL15 VDD VSS rowdrv

.ends rowdec
