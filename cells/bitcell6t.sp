* iso-area symmetric 6T bit cell, reference only
.subckt bitcell6t BL BLB WL VDD VSS

* Q side
* pull-ups long for leakage, as in bitcell5t
XP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-downs take the area left after the other four devices, ratio about 2.5 to the access
XN1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.389 as=0.389 pd=3.26 ps=3.26
* access slightly long to keep the cell ratio at the same total area
XN3 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.186 as=0.186 pd=1.86 ps=1.86

* QB side, mirror of the Q side
XP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.389 as=0.389 pd=3.26 ps=3.26
XN4 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.186 as=0.186 pd=1.86 ps=1.86

.ends
