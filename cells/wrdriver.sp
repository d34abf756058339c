* bitline write driver, three-state
.subckt wrdriver D WEN BL VDD VSS

* enable complement
XP1 WENB WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two small gates only, on in standby
XN1 WENB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two small gates only

* pull-up gate, NAND of D and WEN
XP2 PUB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, PUB only ever rises with WEN low
XP3 PUB WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, turning the output PMOS off late only helps the precharge
XN2 PUB WEN NS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two in series, pulls the output gate down before the wordline rises
XN3 NS D VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two in series, pulls the output gate down before the wordline rises

* pull-down gate, NOR of D and WENB
XP4 PS WENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, lifts the output gate well before the write wordline, which rises about 2.0 ns after WEN at ss; narrow, as WENB toggles in every write; high Vt as it is off in standby
XP5 PDN D PS VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, lifts the output gate well before the write wordline, which rises about 2.0 ns after WEN at ss; narrow, as WENB toggles in every write; high Vt as it is off in standby
XN4 PDN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ only needs to turn the output off
XN5 PDN WENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ only needs to turn the output off

* output pair
XP6 BL PUB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds BL high against an accessed 0, the precharge has already raised it
XN6 BL PDN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ BL to 10% of VDD before the wordline rises at ss, holds 0 against an accessed 1
.ends wrdriver
