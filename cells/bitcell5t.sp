* asymmetric 5T bit cell, n-well on the row supply
.subckt bitcell5t BL WL VDDC VSS

* Q side
* P1 only holds a 1 and lifts a written 1 to VDDC once the row recovers
XP1 Q QB VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.186 as=0.186 pd=1.86 ps=1.86
* N1 takes the missing access device's area; wider reads better but no longer writes a 1 at ss
XN1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68

* QB side
* A strong P2 raises the QB inverter's trip in a read. In a write it has only the collapsed
* VDDC, so QB follows VDDC down and N1 weakens. L 0.18 leaks a twentieth of L 0.15.
XP2 QB Q VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
* N2 long and weak for the skew, low-Vth for the write headroom
XN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* access
* N3 low-Vth, so the follower lifts Q above N2's threshold. At L 0.25 its threshold sits lower
* than at 0.15 while it reads no harder, and its area cuts the mismatch that lost writes at ss.
XN3 BL WL Q VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends
