* iso-area symmetric 6T bit cell, reference only
.subckt bitcell6t BL BLB WL VDD VSS

* Q side
* minimum pull-up, so the area goes to the pull-down and the cell still writes without assist
XP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-down takes the area the other devices leave, cell ratio 7.4 to the access device
XN1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=2.59 l=0.15 ad=0.751 as=0.751 pd=5.76 ps=5.76
* narrowest access device, L 0.18 reads best of 0.15 to 0.25
XN3 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* QB side, mirror of the Q side
XP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=2.59 l=0.15 ad=0.751 as=0.751 pd=5.76 ps=5.76
XN4 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
