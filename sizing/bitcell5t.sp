* asymmetric 5T bit cell with its sizes as parameters, for the sizing sweep
.subckt bitcell5t BL WL VDDC VSS
XP1 Q QB VDDC VDDC sky130_fd_pr__pfet_01v8 w={p1w} l={p1l} ad={0.29*p1w} as={0.29*p1w} pd={2*p1w+0.58} ps={2*p1w+0.58}
XN1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w={n1w} l={n1l} ad={0.29*n1w} as={0.29*n1w} pd={2*n1w+0.58} ps={2*n1w+0.58}
XP2 QB Q VDDC VDDC sky130_fd_pr__pfet_01v8 w={p2w} l={p2l} ad={0.29*p2w} as={0.29*p2w} pd={2*p2w+0.58} ps={2*p2w+0.58}
XN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w={n2w} l={n2l} ad={0.29*n2w} as={0.29*n2w} pd={2*n2w+0.58} ps={2*n2w+0.58}
XN3 BL WL Q VSS sky130_fd_pr__nfet_01v8_lvt w={n3w} l={n3l} ad={0.29*n3w} as={0.29*n3w} pd={2*n3w+0.58} ps={2*n3w+0.58}
.ends
