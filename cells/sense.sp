* bitline sense inverter, trip skewed high
* The PMOS source is on the switched sense supply while its body stays on VDD, so the n-well of
* the periphery row is not cut and the device is back-biased once VSENSE is off.
.subckt sense BL SO VSENSE VDD VSS
XP1 SO BL VSENSE VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold lifts the trip above VDD-0.9 V at ss and -40 C, L is the kit minimum
XN1 SO BL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and weak so the trip sits near 0.6 VDD
.ends sense
