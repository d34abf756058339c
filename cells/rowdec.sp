* row decoder with wordline and row-select drivers
.subckt rowdec A0 A1 A2 A3 WLEN CLP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15 VDD VSS

* address complements
XPA0 AB0 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two predecode gates, high Vt as it is off in standby
XNA0 AB0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two predecode gates
XPA1 AB1 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two predecode gates, high Vt as it is off in standby
XNA1 AB1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two predecode gates
XPA2 AB2 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two predecode gates, high Vt as it is off in standby
XNA2 AB2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two predecode gates
XPA3 AB3 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two predecode gates, high Vt as it is off in standby
XNA3 AB3 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two predecode gates

* predecode of A1 and A0, with WLEN and CLP passed to one line of four
* The predecode settles 0.3 ns ahead of RD_I at ss and -40 C, so the pass gates are set before
* WLEN or CLP rises and only the selected line moves in an access.
XPPL0a PLB0 AB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two pass gates and their pull-downs, high Vt as it is off in standby
XPPL0b PLB0 AB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two pass gates and their pull-downs, high Vt as it is off in standby
XNPL0a PLB0 AB0 PSL0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XNPL0b PSL0 AB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XPQL0 PL0 PLB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the two pass gates' NMOS, high Vt as it is off in standby
XNQL0 PL0 PLB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the two pass gates' NMOS
XNW0 WLEN0 PL0 WLEN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ low Vt for the foot of the edge, WLEN diffusion shared with line 1
XPW0 WLEN0 PLB0 WLEN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ the sense outputs at ff within 2 ps of WLEN on all 16 row gates, WLEN diffusion shared with line 1
XNDW0 WLEN0 PLB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the line low while another is selected
CWLEN0 WLEN0 VSS 12f $ line along the decoder, 60 um
XNC0 CLP0 PL0 CLP VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79 $ low Vt for the foot of the edge, CLP diffusion shared with line 1
XPC0 CLP0 PLB0 CLP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ the collapse within 45 ps of a direct CLP at ss, CLP diffusion shared with line 1
XNDC0 CLP0 PLB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the line low while another is selected
CCLP0 CLP0 VSS 12f $ line along the decoder, 60 um
XPPL1a PLB1 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two pass gates and their pull-downs, high Vt as it is off in standby
XPPL1b PLB1 AB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two pass gates and their pull-downs, high Vt as it is off in standby
XNPL1a PLB1 A0 PSL1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XNPL1b PSL1 AB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XPQL1 PL1 PLB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the two pass gates' NMOS, high Vt as it is off in standby
XNQL1 PL1 PLB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the two pass gates' NMOS
XNW1 WLEN1 PL1 WLEN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ low Vt for the foot of the edge, WLEN diffusion shared with line 0
XPW1 WLEN1 PLB1 WLEN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ the sense outputs at ff within 2 ps of WLEN on all 16 row gates, WLEN diffusion shared with line 0
XNDW1 WLEN1 PLB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the line low while another is selected
CWLEN1 WLEN1 VSS 12f $ line along the decoder, 60 um
XNC1 CLP1 PL1 CLP VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79 $ low Vt for the foot of the edge, CLP diffusion shared with line 0
XPC1 CLP1 PLB1 CLP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ the collapse within 45 ps of a direct CLP at ss, CLP diffusion shared with line 0
XNDC1 CLP1 PLB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the line low while another is selected
CCLP1 CLP1 VSS 12f $ line along the decoder, 60 um
XPPL2a PLB2 AB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two pass gates and their pull-downs, high Vt as it is off in standby
XPPL2b PLB2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two pass gates and their pull-downs, high Vt as it is off in standby
XNPL2a PLB2 AB0 PSL2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XNPL2b PSL2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XPQL2 PL2 PLB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the two pass gates' NMOS, high Vt as it is off in standby
XNQL2 PL2 PLB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the two pass gates' NMOS
XNW2 WLEN2 PL2 WLEN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ low Vt for the foot of the edge, WLEN diffusion shared with line 3
XPW2 WLEN2 PLB2 WLEN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ the sense outputs at ff within 2 ps of WLEN on all 16 row gates, WLEN diffusion shared with line 3
XNDW2 WLEN2 PLB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the line low while another is selected
CWLEN2 WLEN2 VSS 12f $ line along the decoder, 60 um
XNC2 CLP2 PL2 CLP VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79 $ low Vt for the foot of the edge, CLP diffusion shared with line 3
XPC2 CLP2 PLB2 CLP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ the collapse within 45 ps of a direct CLP at ss, CLP diffusion shared with line 3
XNDC2 CLP2 PLB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the line low while another is selected
CCLP2 CLP2 VSS 12f $ line along the decoder, 60 um
XPPL3a PLB3 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two pass gates and their pull-downs, high Vt as it is off in standby
XPPL3b PLB3 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two pass gates and their pull-downs, high Vt as it is off in standby
XNPL3a PLB3 A0 PSL3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XNPL3b PSL3 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XPQL3 PL3 PLB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the two pass gates' NMOS, high Vt as it is off in standby
XNQL3 PL3 PLB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the two pass gates' NMOS
XNW3 WLEN3 PL3 WLEN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ low Vt for the foot of the edge, WLEN diffusion shared with line 2
XPW3 WLEN3 PLB3 WLEN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ the sense outputs at ff within 2 ps of WLEN on all 16 row gates, WLEN diffusion shared with line 2
XNDW3 WLEN3 PLB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the line low while another is selected
CWLEN3 WLEN3 VSS 12f $ line along the decoder, 60 um
XNC3 CLP3 PL3 CLP VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79 $ low Vt for the foot of the edge, CLP diffusion shared with line 2
XPC3 CLP3 PLB3 CLP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ the collapse within 45 ps of a direct CLP at ss, CLP diffusion shared with line 2
XNDC3 CLP3 PLB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the line low while another is selected
CCLP3 CLP3 VSS 12f $ line along the decoder, 60 um

* predecode of A3 and A2
XPPH0a PHB0 AB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the line inverter, high Vt as it is off in standby
XPPH0b PHB0 AB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the line inverter, high Vt as it is off in standby
XNPH0a PHB0 AB2 PSH0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XNPH0b PSH0 AB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XPQH0 PH0 PHB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight row gates and the line 0.3 ns ahead of RD_I at ss, high Vt as it is off in standby
XNQH0 PH0 PHB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ eight row gates and the line
CPH0 PH0 VSS 12f $ predecode line, 60 um
XPPH1a PHB1 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the line inverter, high Vt as it is off in standby
XPPH1b PHB1 AB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the line inverter, high Vt as it is off in standby
XNPH1a PHB1 A2 PSH1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XNPH1b PSH1 AB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XPQH1 PH1 PHB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight row gates and the line 0.3 ns ahead of RD_I at ss, high Vt as it is off in standby
XNQH1 PH1 PHB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ eight row gates and the line
CPH1 PH1 VSS 12f $ predecode line, 60 um
XPPH2a PHB2 AB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the line inverter, high Vt as it is off in standby
XPPH2b PHB2 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the line inverter, high Vt as it is off in standby
XNPH2a PHB2 AB2 PSH2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XNPH2b PSH2 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XPQH2 PH2 PHB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight row gates and the line 0.3 ns ahead of RD_I at ss, high Vt as it is off in standby
XNQH2 PH2 PHB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ eight row gates and the line
CPH2 PH2 VSS 12f $ predecode line, 60 um
XPPH3a PHB3 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the line inverter, high Vt as it is off in standby
XPPH3b PHB3 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the line inverter, high Vt as it is off in standby
XNPH3a PHB3 A2 PSH3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XNPH3b PSH3 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XPQH3 PH3 PHB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight row gates and the line 0.3 ns ahead of RD_I at ss, high Vt as it is off in standby
XNQH3 PH3 PHB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ eight row gates and the line
CPH3 PH3 VSS 12f $ predecode line, 60 um

* enable lines from ctrl to the pass gates
CWLEN WLEN VSS 4f $ 20 um
CCLP CLP VSS 4f $ 20 um

* row gates and drivers
xrow0 WLEN0 CLP0 PH0 WL0 WSEL0 VDD VSS rowdrv
xrow1 WLEN1 CLP1 PH0 WL1 WSEL1 VDD VSS rowdrv
xrow2 WLEN2 CLP2 PH0 WL2 WSEL2 VDD VSS rowdrv
xrow3 WLEN3 CLP3 PH0 WL3 WSEL3 VDD VSS rowdrv
xrow4 WLEN0 CLP0 PH1 WL4 WSEL4 VDD VSS rowdrv
xrow5 WLEN1 CLP1 PH1 WL5 WSEL5 VDD VSS rowdrv
xrow6 WLEN2 CLP2 PH1 WL6 WSEL6 VDD VSS rowdrv
xrow7 WLEN3 CLP3 PH1 WL7 WSEL7 VDD VSS rowdrv
xrow8 WLEN0 CLP0 PH2 WL8 WSEL8 VDD VSS rowdrv
xrow9 WLEN1 CLP1 PH2 WL9 WSEL9 VDD VSS rowdrv
xrow10 WLEN2 CLP2 PH2 WL10 WSEL10 VDD VSS rowdrv
xrow11 WLEN3 CLP3 PH2 WL11 WSEL11 VDD VSS rowdrv
xrow12 WLEN0 CLP0 PH3 WL12 WSEL12 VDD VSS rowdrv
xrow13 WLEN1 CLP1 PH3 WL13 WSEL13 VDD VSS rowdrv
xrow14 WLEN2 CLP2 PH3 WL14 WSEL14 VDD VSS rowdrv
xrow15 WLEN3 CLP3 PH3 WL15 WSEL15 VDD VSS rowdrv

.ends rowdec
