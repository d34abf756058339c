* ctrl: array-wide timing lines from the sequencer's phase enables
.subckt ctrl PRE_I WLEN_I WR_I RD_I PRE_N WLEN CLP WEN LEN VDD VSS

* gates
.subckt ctrl_inv I O VDD VSS wn=0.42 wp=0.84
XP O I VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ twice wn for equal edges
XN O I VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the load, per instance
.ends ctrl_inv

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

.subckt ctrl_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the PRE_N buffer
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the PRE_N buffer
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the PRE_N buffer
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=1.56 $ three in series, tripled
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.19 pd=1.56 ps=1.56 $ three in series, tripled
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=3.1 $ three in series, tripled
.ends ctrl_nand3

.subckt ctrl_nor2 A B Y VDD VSS
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=4.0 ps=1.98 $ two in series, four times the NMOS
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=1.98 ps=4.0 $ two in series, four times the NMOS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate
.ends ctrl_nor2

* read wordline: waits for the address copy, qualified by RD_I
xda1 WLEN_I da1 VDD VSS ctrl_dly
xda2 da1 da2 VDD VSS ctrl_dly
xda3 da2 da3 VDD VSS ctrl_dly
xda4 da3 da4 VDD VSS ctrl_dly
xwlr RD_I da4 wlr_n VDD VSS ctrl_nand2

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
xrec clp_n dr4 rec VDD VSS ctrl_nand2
xrecw clp_n dr6 recw VDD VSS ctrl_nand2

* write wordline: two long and two short stages after CLP (2.0 ns at ss), once the row's VDDC
* and its well are within 50 mV of VDDL (1.3 ns at ss), until four stages after CLP ends, once
* VDDC is back
xdw1 rec dw1 VDD VSS ctrl_dlyl
xdw2 dw1 dw2 VDD VSS ctrl_dlyl
xdw3 dw2 dw3 VDD VSS ctrl_dly
xdw4 dw3 dw4 VDD VSS ctrl_dly
xwlw rec dw4 wlw_n VDD VSS ctrl_nand2

* WLEN driver
xwl wlr_n wlw_n wlen_a VDD VSS ctrl_nand2
xwlb1 wlen_a wlen_b VDD VSS ctrl_inv wn=0.84 wp=1.68
xwlb2 wlen_b WLEN VDD VSS ctrl_inv wn=2.5 wp=5.0 $ 16 row gates and 60 um of line

* CLP driver
xclb clp_n CLP VDD VSS ctrl_inv wn=2.0 wp=4.0 $ 16 row-select gates and 60 um of line

* WEN driver: whole write phase, held until the write wordline has fallen
xwri WR_I wr_n VDD VSS ctrl_inv
xrecwi recw recw_n VDD VSS ctrl_inv
xwen wr_n recw_n wen_a VDD VSS ctrl_nand2
xweb1 wen_a wen_b VDD VSS ctrl_inv wn=0.42 wp=0.84
xweb2 wen_b WEN VDD VSS ctrl_inv wn=1.0 wp=2.0 $ 16 write drivers and 50 um of line

* latch enable: opens once the slowest bitline read as 0 has tripped the sense, then closes
* after a fixed width so that a floating bitline read as 1 is never sampled late
xdl1 wlr_n dl1 VDD VSS ctrl_dly
xdl2 dl1 dl2 VDD VSS ctrl_dly
xdl3 dl2 dl3 VDD VSS ctrl_dly
xlo RD_I dl3 lo_n VDD VSS ctrl_nand2
xloi lo_n lo VDD VSS ctrl_inv
xdp1 lo dp1 VDD VSS ctrl_dly
xdp2 dp1 dp2 VDD VSS ctrl_dly
xdp3 dp2 dp3 VDD VSS ctrl_dly
xdp4 dp3 dp4 VDD VSS ctrl_dly
xdp5 dp4 dp5 VDD VSS ctrl_dly
xlen lo dp5 len_a VDD VSS ctrl_nand2
xleb len_a LEN VDD VSS ctrl_inv wn=2.0 wp=4.0 $ 16 latches and 90 um of line

* precharge: only after WL, WEN and LEN are all down, taken from the driven lines
xdt1 WLEN dt1 VDD VSS ctrl_dly
xdt2 dt1 dt2 VDD VSS ctrl_dly
xfa WLEN dt2 free_wl VDD VSS ctrl_nor2
xfb WEN LEN free_io VDD VSS ctrl_nor2
xpre PRE_I free_wl free_io pre_a VDD VSS ctrl_nand3
xpb1 pre_a pre_b VDD VSS ctrl_inv wn=0.64 wp=1.28
xpb2 pre_b PRE_N VDD VSS ctrl_inv wn=1.5 wp=3.0 $ 16 precharge gates and 50 um of line

* line wires at 0.2 fF/um
* WEN and PRE_N cross each drawn column inside its layout, whose extraction carries them, so
* only the 20 um from ctrl to the array is added. LEN runs 50 um along the latches.
cwen WEN VSS 4f
clen LEN VSS 10f
cpre PRE_N VSS 4f
.ends ctrl
