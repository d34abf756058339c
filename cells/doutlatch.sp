* output latch with pin driver
.subckt doutlatch SO LEN DOUT VDD VSS

* enable complement
XP1 LENB LEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ gates the input and keeper pull-ups, on in standby
XN1 LENB LEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gates the input and keeper pull-ups

* input clocked inverter, open while LEN is high
XP2 IP SO VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two in series into the storage node
XP3 MB LENB IP VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two in series into the storage node
XN2 MB LEN IN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series into the storage node
XN3 IN SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series into the storage node

* forward inverter
XP4 M MB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the pin driver gate
XN4 M MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ drives the pin driver gate

* keeper, closed while LEN is low
XP5 KP M VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the input stage overrides it
XP6 MB LEN KP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the input stage overrides it
XN5 MB LENB KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the input stage overrides it
XN6 KN M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the input stage overrides it

* pin driver
XP7 DOUT M VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 20 fF pin and wire to 50% in time at ss
XN7 DOUT M VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 20 fF pin and wire to 50% in time at ss
.ends doutlatch
