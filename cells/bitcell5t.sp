* asymmetric 5T bit cell
.subckt bitcell5t BL WL VDDC VDD VSS

* Q side
* P1 only holds a 1. L of 0.25 leaks a tenth of L 0.18
XP1 Q QB VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* N1 takes the missing access device's area and holds Q low against N3 in a read
XN1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* QB side
* P2 is low-Vth so that QB falls to about 0.9 V when VDDC collapses. A standard
* PMOS stops QB near 1.1 V at ss and -40 C, which leaves N1 too strong to write a 1.
* It leaks about 0.4 uA at ff and 85 C while the cell holds a 1.
XP2 QB Q VDDC VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
* N2 long and weak raises the trip of the QB inverter, low-Vth for write headroom
XN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* access
* N3 low-Vth so that the follower lifts Q above the Vth of N2, width set by the ss write
XN3 BL WL Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends
