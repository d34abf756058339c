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

* row 0
XPw0a RwB0 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw0b RwB0 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw0c RwB0 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw0a RwB0 WLEN RwS0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw0b RwS0 PL0 RwT0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw0c RwT0 PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw0d WL0 RwB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw0d WL0 RwB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs0a RsB0 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs0b RsB0 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs0c RsB0 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs0a RsB0 CLP RsS0 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs0b RsS0 PL0 RsT0 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs0c RsT0 PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs0d WSEL0 RsB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs0d WSEL0 RsB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 1
XPw1a RwB1 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw1b RwB1 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw1c RwB1 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw1a RwB1 WLEN RwS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw1b RwS1 PL1 RwT1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw1c RwT1 PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw1d WL1 RwB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw1d WL1 RwB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs1a RsB1 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs1b RsB1 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs1c RsB1 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs1a RsB1 CLP RsS1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs1b RsS1 PL1 RsT1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs1c RsT1 PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs1d WSEL1 RsB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs1d WSEL1 RsB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 2
XPw2a RwB2 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw2b RwB2 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw2c RwB2 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw2a RwB2 WLEN RwS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw2b RwS2 PL2 RwT2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw2c RwT2 PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw2d WL2 RwB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw2d WL2 RwB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs2a RsB2 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs2b RsB2 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs2c RsB2 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs2a RsB2 CLP RsS2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs2b RsS2 PL2 RsT2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs2c RsT2 PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs2d WSEL2 RsB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs2d WSEL2 RsB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 3
XPw3a RwB3 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw3b RwB3 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw3c RwB3 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw3a RwB3 WLEN RwS3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw3b RwS3 PL3 RwT3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw3c RwT3 PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw3d WL3 RwB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw3d WL3 RwB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs3a RsB3 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs3b RsB3 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs3c RsB3 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs3a RsB3 CLP RsS3 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs3b RsS3 PL3 RsT3 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs3c RsT3 PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs3d WSEL3 RsB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs3d WSEL3 RsB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 4
XPw4a RwB4 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw4b RwB4 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw4c RwB4 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw4a RwB4 WLEN RwS4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw4b RwS4 PL0 RwT4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw4c RwT4 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw4d WL4 RwB4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw4d WL4 RwB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs4a RsB4 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs4b RsB4 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs4c RsB4 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs4a RsB4 CLP RsS4 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs4b RsS4 PL0 RsT4 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs4c RsT4 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs4d WSEL4 RsB4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs4d WSEL4 RsB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 5
XPw5a RwB5 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw5b RwB5 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw5c RwB5 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw5a RwB5 WLEN RwS5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw5b RwS5 PL1 RwT5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw5c RwT5 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw5d WL5 RwB5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw5d WL5 RwB5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs5a RsB5 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs5b RsB5 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs5c RsB5 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs5a RsB5 CLP RsS5 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs5b RsS5 PL1 RsT5 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs5c RsT5 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs5d WSEL5 RsB5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs5d WSEL5 RsB5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 6
XPw6a RwB6 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw6b RwB6 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw6c RwB6 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw6a RwB6 WLEN RwS6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw6b RwS6 PL2 RwT6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw6c RwT6 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw6d WL6 RwB6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw6d WL6 RwB6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs6a RsB6 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs6b RsB6 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs6c RsB6 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs6a RsB6 CLP RsS6 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs6b RsS6 PL2 RsT6 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs6c RsT6 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs6d WSEL6 RsB6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs6d WSEL6 RsB6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 7
XPw7a RwB7 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw7b RwB7 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw7c RwB7 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw7a RwB7 WLEN RwS7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw7b RwS7 PL3 RwT7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw7c RwT7 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw7d WL7 RwB7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw7d WL7 RwB7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs7a RsB7 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs7b RsB7 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs7c RsB7 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs7a RsB7 CLP RsS7 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs7b RsS7 PL3 RsT7 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs7c RsT7 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs7d WSEL7 RsB7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs7d WSEL7 RsB7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 8
XPw8a RwB8 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw8b RwB8 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw8c RwB8 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw8a RwB8 WLEN RwS8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw8b RwS8 PL0 RwT8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw8c RwT8 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw8d WL8 RwB8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw8d WL8 RwB8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs8a RsB8 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs8b RsB8 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs8c RsB8 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs8a RsB8 CLP RsS8 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs8b RsS8 PL0 RsT8 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs8c RsT8 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs8d WSEL8 RsB8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs8d WSEL8 RsB8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 9
XPw9a RwB9 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw9b RwB9 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw9c RwB9 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw9a RwB9 WLEN RwS9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw9b RwS9 PL1 RwT9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw9c RwT9 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw9d WL9 RwB9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw9d WL9 RwB9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs9a RsB9 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs9b RsB9 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs9c RsB9 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs9a RsB9 CLP RsS9 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs9b RsS9 PL1 RsT9 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs9c RsT9 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs9d WSEL9 RsB9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs9d WSEL9 RsB9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 10
XPw10a RwB10 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw10b RwB10 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw10c RwB10 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw10a RwB10 WLEN RwS10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw10b RwS10 PL2 RwT10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw10c RwT10 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw10d WL10 RwB10 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw10d WL10 RwB10 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs10a RsB10 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs10b RsB10 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs10c RsB10 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs10a RsB10 CLP RsS10 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs10b RsS10 PL2 RsT10 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs10c RsT10 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs10d WSEL10 RsB10 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs10d WSEL10 RsB10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 11
XPw11a RwB11 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw11b RwB11 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw11c RwB11 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw11a RwB11 WLEN RwS11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw11b RwS11 PL3 RwT11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw11c RwT11 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw11d WL11 RwB11 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw11d WL11 RwB11 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs11a RsB11 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs11b RsB11 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs11c RsB11 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs11a RsB11 CLP RsS11 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs11b RsS11 PL3 RsT11 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs11c RsT11 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs11d WSEL11 RsB11 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs11d WSEL11 RsB11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 12
XPw12a RwB12 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw12b RwB12 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw12c RwB12 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw12a RwB12 WLEN RwS12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw12b RwS12 PL0 RwT12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw12c RwT12 PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw12d WL12 RwB12 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw12d WL12 RwB12 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs12a RsB12 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs12b RsB12 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs12c RsB12 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs12a RsB12 CLP RsS12 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs12b RsS12 PL0 RsT12 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs12c RsT12 PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs12d WSEL12 RsB12 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs12d WSEL12 RsB12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 13
XPw13a RwB13 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw13b RwB13 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw13c RwB13 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw13a RwB13 WLEN RwS13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw13b RwS13 PL1 RwT13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw13c RwT13 PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw13d WL13 RwB13 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw13d WL13 RwB13 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs13a RsB13 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs13b RsB13 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs13c RsB13 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs13a RsB13 CLP RsS13 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs13b RsS13 PL1 RsT13 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs13c RsT13 PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs13d WSEL13 RsB13 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs13d WSEL13 RsB13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 14
XPw14a RwB14 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw14b RwB14 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw14c RwB14 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw14a RwB14 WLEN RwS14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw14b RwS14 PL2 RwT14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw14c RwT14 PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw14d WL14 RwB14 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw14d WL14 RwB14 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs14a RsB14 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs14b RsB14 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs14c RsB14 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs14a RsB14 CLP RsS14 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs14b RsS14 PL2 RsT14 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs14c RsT14 PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs14d WSEL14 RsB14 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs14d WSEL14 RsB14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* row 15
XPw15a RwB15 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, on in standby
XPw15b RwB15 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XPw15c RwB15 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ row gate, no drop across it in standby
XNw15a RwB15 WLEN RwS15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, the enable next to the output for speed
XNw15b RwS15 PL3 RwT15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XNw15c RwT15 PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XPw15d WL15 RwB15 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNw15d WL15 RwB15 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access
XPs15a RsB15 CLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, on in standby
XPs15b RsB15 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XPs15c RsB15 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNs15a RsB15 CLP RsS15 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series, the enable next to the output for speed
XNs15b RsS15 PL3 RsT15 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XNs15c RsT15 PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ three in series
XPs15d WSEL15 RsB15 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNs15d WSEL15 RsB15 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ holds the row switch off outside the collapse

* wordline wire across the 16 cells of a row, about 55 um
CWL0 WL0 VSS 11f
CWL1 WL1 VSS 11f
CWL2 WL2 VSS 11f
CWL3 WL3 VSS 11f
CWL4 WL4 VSS 11f
CWL5 WL5 VSS 11f
CWL6 WL6 VSS 11f
CWL7 WL7 VSS 11f
CWL8 WL8 VSS 11f
CWL9 WL9 VSS 11f
CWL10 WL10 VSS 11f
CWL11 WL11 VSS 11f
CWL12 WL12 VSS 11f
CWL13 WL13 VSS 11f
CWL14 WL14 VSS 11f
CWL15 WL15 VSS 11f
.ends rowdec
