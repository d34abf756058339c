* output latch with pin driver
* LEN alone clocks the latch. Each stage can only pull down while LEN is high and every keeper
* is cut by LEN or by SOB, so no stage fights a keeper and no local LENB toggles in each read.
* When a read of 0 follows a read of 0, both stacks open together and M dips by about 0.2 V
* at ss before SOB falls. DOUT does not move.
.subckt doutlatch SO LEN DOUT VDD VSS

* first stage, SOB falls while LEN and SO are high
XP1 SOB SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, restores SOB after precharge, off the read path
XN1 SOB LEN S1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.096 pd=1.86 ps=0.94 $ two in series, the read of 0 path
XN2 S1 SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 $ minimum for a light SO, which is high before LEN rises

* SOB keeper, cut while LEN is high
* SO can drift up while LEN is low, in a write of 0 or a long read of 1, so SOB is held.
XP2 K1 M VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, off in standby
XP3 SOB LEN K1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* second stage, M follows SO while LEN is high
XP4 M SOB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pin driver gate, the read of 0 path, wide enough that DOUT's fall keeps the read access bound at ss and 85 C
XN4 M SOB S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.075 pd=1.58 ps=0.8 $ two in series, on the M side so S2 discharges before M and the dip stays small
XN3 S2 LEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.075 as=0.145 pd=0.8 ps=1.58 $ two in series, the read of 1 path

* M keepers, DOUT as the inverting half
* DOUT is the keepers' feedback, which saves a node. A driver on DOUT outside the macro would
* flip the latch, so the pin must only ever be loaded.
XP5 K2 DOUT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, off in standby
XP6 M LEN K2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XN5 M DOUT K3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XN6 K3 SOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, cut as SOB falls

* pin driver
XP7 DOUT M VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 20 fF pin and wire to 50% in time at ss; with XN7 it puts DOUT's rise and fall within 20 ps of each other there
XN7 DOUT M VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 20 fF pin and wire to 50% in time at ss, where DOUT's fall is the later edge at 85 C
.ends doutlatch
