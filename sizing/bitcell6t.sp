* symmetric 6T bit cell with its sizes as parameters, for the sizing sweep
.subckt bitcell6t BL BLB WL VDD VSS
XP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w={pw} l={pl} ad={0.29*pw} as={0.29*pw} pd={2*pw+0.58} ps={2*pw+0.58}
XN1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w={nw} l={nl} ad={0.29*nw} as={0.29*nw} pd={2*nw+0.58} ps={2*nw+0.58}
XN3 BL WL Q VSS sky130_fd_pr__nfet_01v8 w={aw} l={al} ad={0.29*aw} as={0.29*aw} pd={2*aw+0.58} ps={2*aw+0.58}
XP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w={pw} l={pl} ad={0.29*pw} as={0.29*pw} pd={2*pw+0.58} ps={2*pw+0.58}
XN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w={nw} l={nl} ad={0.29*nw} as={0.29*nw} pd={2*nw+0.58} ps={2*nw+0.58}
XN4 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w={aw} l={al} ad={0.29*aw} as={0.29*aw} pd={2*aw+0.58} ps={2*aw+0.58}
.ends
