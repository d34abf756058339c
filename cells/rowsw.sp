* row supply switch, break-before-make
.subckt rowsw WSEL VDDC VDD VDDL VSS

* PMOS gate: high unless WSEL and GN are both low
XP1 NR WSEL PS VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, on in standby
XP2 PS GN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, on in standby
XN1 NR WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the collapse, one device to ground
XN2 NR GN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XN1
XP3 GP NR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ turns the restore switch off quickly, high Vt as it is off in standby
XN3 GP NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turns the restore switch on quickly

* NMOS gate: high only when WSEL is high and GP is high
XP4 ND WSEL VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ starts the restore, one device to VDD, on in standby
XP5 ND GP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XP4
XN4 ND WSEL NS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
XN5 NS GP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
XP6 GN ND VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ three in parallel, since the switch conducts only near the top of GN; high Vt as it is off in standby
XP7 GN ND VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XP6
XP8 GN ND VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XP6
XN6 GN ND VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drops the switch gates quickly so the restore can start

* collapse switch to VDDL
XN10 VDDC GN VDDL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold for 0.82 V of gate drive, six in parallel for 50 fF
XN11 VDDC GN VDDL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold for 0.82 V of gate drive, six in parallel for 50 fF
XN12 VDDC GN VDDL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold for 0.82 V of gate drive, six in parallel for 50 fF
XN13 VDDC GN VDDL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold for 0.82 V of gate drive, six in parallel for 50 fF
XN14 VDDC GN VDDL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold for 0.82 V of gate drive, six in parallel for 50 fF
XN15 VDDC GN VDDL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold for 0.82 V of gate drive, six in parallel for 50 fF

* restore switch to VDD
XP10 VDDC GP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ restores 50 fF above 95% of VDD in 0.25 ns at ss once GP falls

.ends rowsw
