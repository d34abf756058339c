* bitline precharge
.subckt precharge BL PRE_N VDD
XP1 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores 30 fF of bitline to VDD-50 mV well inside 1.2 ns at ss, on in standby so standard Vt
.ends precharge
