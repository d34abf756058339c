* ctrl: array-wide timing lines from the sequencer's phase enables
.subckt ctrl PRE_I WLEN_I WR_I RD_I RSO PRE_N WLEN CLP WEN LEN RWLEN VSENSE VDD VSS

* gates
.subckt ctrl_inv I O VDD VSS wn=0.42 wp=0.84
XP O I VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ twice wn for equal edges
XN O I VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the load, per instance
.ends ctrl_inv

* A standard PMOS at L 0.15 leaks about 80 nA/um at ff and 85 C, so every gate whose output is
* low in standby (CLK stopped low) has a high-Vt pull-up.
.subckt ctrl_invh I O VDD VSS wn=0.42 wp=0.84
XP O I VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ off in standby, high Vt
XN O I VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the load, per instance
.ends ctrl_invh

* A standard PMOS at L 0.18 leaks about 5 nA/um there, a fifteenth of L 0.15, and drives
* harder than a high-Vt one at ss and -40 C. The drivers that time the collapse, the wordline
* and LEN take it.
.subckt ctrl_invl I O VDD VSS wn=0.42 wp=0.84
XP O I VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ off in standby, L 0.18 for low leakage
XN O I VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the load, per instance
.ends ctrl_invl

* One delay stage is about 160 ps at tt and 235 ps at ss. The long channel sets the delay
* with little area, and the stage tracks the process like the array's own gates.
.subckt ctrl_dly I O VDD VSS
XP O I VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, the slower rising edge costs less power than a wider PMOS
XN O I VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, long for delay
.ends ctrl_dly

* A long stage gives about three short stages of delay for twice the gate area. The write
* chains, which toggle in every write, start with it.
.subckt ctrl_dlyl I O VDD VSS
XP O I VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, long for delay
XN O I VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, long for delay
.ends ctrl_dlyl

.subckt ctrl_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one driver or delay stage
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one driver or delay stage
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.14 $ two in series, doubled
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.14 ps=2.26 $ two in series, doubled
.ends ctrl_nand2

.subckt ctrl_nand2h A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off in standby, high Vt
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off in standby, high Vt
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.14 $ two in series, doubled
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.14 ps=2.26 $ two in series, doubled
.ends ctrl_nand2h

.subckt ctrl_nand3h A B C Y VDD VSS wn=1.26
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off in standby, high Vt
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off in standby, high Vt
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off in standby, high Vt
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn+0.3} $ three in series, per instance
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd={wn+0.3} ps={wn+0.3} $ three in series, per instance
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*wn+0.58} $ three in series, per instance
.ends ctrl_nand3h

.subckt ctrl_nor2 A B Y VDD VSS wn=0.42
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=4.0 ps=1.98 $ two in series, four times the NMOS
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=1.98 ps=4.0 $ two in series, four times the NMOS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ per instance
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ per instance
.ends ctrl_nor2

.subckt ctrl_aoi21 A B C Y VDD VSS
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=4.0 ps=1.98 $ parallel pair in series with XPC
XPB M B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=4.0 ps=1.98 $ parallel pair in series with XPC
XPC Y C M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=1.98 ps=4.0 $ in series with the pair
XNA Y A N VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3 $ two in series, doubled, WLEN rises through them
XNB N B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 $ two in series, doubled
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, see the write wordline's note
.ends ctrl_aoi21

* collapse pulse, one-shot from WR_I
* The pulse lasts about 3.8 ns at ss and ends about 1.7 ns after the write wordline rises, past
* the slowest sample's flip of a 1. The stage count must stay odd.
xdc1 WR_I dc1 VDD VSS ctrl_dlyl
xdc2 dc1 dc2 VDD VSS ctrl_dlyl
xdc3 dc2 dc3 VDD VSS ctrl_dlyl
xdc4 dc3 dc4 VDD VSS ctrl_dlyl
xdc5 dc4 dc5 VDD VSS ctrl_dlyl
xdc6 dc5 dc6 VDD VSS ctrl_dly
xdc7 dc6 dc7 VDD VSS ctrl_dly
xclp WR_I dc7 clp_n VDD VSS ctrl_nand2

* collapse stretched by the VDDC recovery time
xdr1 clp_n dr1 VDD VSS ctrl_dly
xdr2 dr1 dr2 VDD VSS ctrl_dly
xdr3 dr2 dr3 VDD VSS ctrl_dly
xdr4 dr3 dr4 VDD VSS ctrl_dly
xdr5 dr4 dr5 VDD VSS ctrl_dly
xdr6 dr5 dr6 VDD VSS ctrl_dly
xrec clp_n dr4 rec VDD VSS ctrl_nand2h
xrecw clp_n dr6 recw VDD VSS ctrl_nand2h

* write wordline: two long and two short stages after CLP (2.0 ns at ss), once the row's VDDC
* and its well are within 50 mV of VDDL (1.3 ns at ss), until four stages after CLP ends, once
* VDDC is back
xdw1 rec dw1 VDD VSS ctrl_dlyl
xdw2 dw1 dw2 VDD VSS ctrl_dlyl
xdw3 dw2 dw3 VDD VSS ctrl_dly
xdw4 dw3 dw4 VDD VSS ctrl_dly
xwlw rec dw4 wlw_n VDD VSS ctrl_nand2
* The write wordline rises through small gates on purpose. QB of a cell holding 1 must follow
* the collapsed VDDC down before the wordline opens, and a weak sample at ss and -40 C missed the
* write of 1 when the wordline came 0.2 ns earlier.
xwlwi wlw_n wlw VDD VSS ctrl_invh wn=0.42 wp=0.84

* WLEN driver
* The read wordline opens on RD_I alone. The sequencer raises RD_I from a delayed clock that
* outlasts its flops, so the address copy and its predecode have settled by then (0.63 ns
* ahead of RD_I at ss in the read bench); a chain of our own here would only add delay.
* The read wordlines close one stage after the replica has fired, once every sense output has
* settled, so a bitline read as 0 does not discharge for the rest of the high phase.
xwl RD_I lp1 wlw wlen_n VDD VSS ctrl_aoi21
xwlb wlen_n WLEN VDD VSS ctrl_invl wn=2.5 wp=6.5 $ rowdec's four pass gates and the selected line, 60 um and four row gates

* replica wordline enable, reads only. It stays open for the rest of the read and closes as the
* precharge starts, so the replica cell holds its bitline low while CLK is held high; a
* floating replica bitline leaks back up to its sense's trip at ff and 85 C and reopens the
* wordlines.
xrwl RD_I pre_a rwl_n VDD VSS ctrl_nand2
xrwlb rwl_n RWLEN VDD VSS ctrl_invh $ one row gate in the replica

* CLP driver
xclb clp_n CLP VDD VSS ctrl_invl wn=2.0 wp=4.5 $ rowdec's four pass gates and the selected line, 60 um and four row-select gates

* WEN driver: whole write phase, held until the write wordline has fallen
xwri WR_I wr_n VDD VSS ctrl_inv
xrecwi recw recw_n VDD VSS ctrl_inv
xwen wr_n recw_n wen_a VDD VSS ctrl_nand2h
xweb1 wen_a wen_b VDD VSS ctrl_inv wn=0.42 wp=0.84
xweb2 wen_b WEN VDD VSS ctrl_invh wn=1.0 wp=2.5 $ 16 write drivers and 50 um of line

* latch enable: opens when the replica bitline has tripped its sense, then closes after a
* fixed width so that a floating bitline read as 1 is never sampled late, or with RD_I
xlp1 RSO lp1 VDD VSS ctrl_dly
xlp2 lp1 lp2 VDD VSS ctrl_dly
xlp3 lp2 lp3 VDD VSS ctrl_dly
xlp4 lp3 lp4 VDD VSS ctrl_dly
xlp5 lp4 lp5 VDD VSS ctrl_dly
xlen RSO RD_I lp5 len_a VDD VSS ctrl_nand3h wn=1.26 $ RSO beside the output, as it comes last
xleb len_a LEN VDD VSS ctrl_invl wn=2.0 wp=6.5 $ 16 latches and 90 um of line

* sense supply: the 16 senses and the replica's are cut from VDD outside reads, since their
* low-Vt PMOS leak about 0.4 uA each at ff and 85 C with the bitline precharged
xhdr RD_I hdr_n VDD VSS ctrl_inv wn=1.0 wp=0.84 $ 32 um of header gate
XPH1 VSENSE hdr_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four in parallel, 2 um a sense: the SO edges of 16 senses droop VSENSE by about 0.15 V at ss
XPH2 VSENSE hdr_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XPH1
XPH3 VSENSE hdr_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XPH1
XPH4 VSENSE hdr_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XPH1

* precharge: only after WL, WEN and LEN are all down, taken from the driven lines
xdt1 WLEN dt1 VDD VSS ctrl_dly
xdt2 dt1 dt2 VDD VSS ctrl_dly
xfa WLEN dt2 free_wl VDD VSS ctrl_nor2
xfb WEN LEN free_io VDD VSS ctrl_nor2
xpre PRE_I free_wl free_io pre_a VDD VSS ctrl_nand3h
xpb1 pre_a pre_b VDD VSS ctrl_inv wn=0.64 wp=1.28
xpb2 pre_b PRE_N VDD VSS ctrl_invh wn=1.5 wp=3.0 $ 16 precharge gates and 50 um of line

* line wires at 0.2 fF/um
* WEN, PRE_N and VSENSE cross each drawn column inside its layout, whose extraction carries
* them, so only the 20 um from ctrl to the array is added. LEN runs 50 um along the latches.
cwen WEN VSS 4f
clen LEN VSS 10f
cpre PRE_N VSS 4f
csense VSENSE VSS 4f
.ends ctrl
