* row gate with wordline and row-select drivers, one row of the decoder
.subckt rowdrv WLEN CLP PH WL WSEL VDD VSS

* wordline
XPwa RwB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ row gate, on in standby
XPwb RwB PH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ row gate, minimum as PH falls only between accesses
XNwa RwB WLEN RwS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, the enable next to the output for speed
XNwb RwS PH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XPwd WL RwB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 access gates and the wordline wire to 50% in time at ss, high Vt as it is off in standby
XNwd WL RwB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the wordline low, pulls it down at the end of access

* row select
XPsa RsB CLP VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ row gate, on in standby, wide as it starts the VDDC recovery
XPsb RsB PH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ row gate, no drop across it in standby
XNsa RsB CLP RsS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, the enable next to the output for speed
XNsb RsS PH VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XPsd WSEL RsB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the row switch input, about 18 fF, high Vt as it is off in standby
XNsd WSEL RsB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ends the collapse quickly and holds the row switch off outside it
.ends rowdrv
