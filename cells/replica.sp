* replica bitline: a column's bitline load, discharged by a cell that always holds 0, times LEN
.subckt replica RWLEN PRE_N RSO VSENSE VDD VSS

* replica wordline, driven as a row's wordline with its address always selected
xdrv RWLEN VSS VDD RWL rsel VDD VSS rowdrv

* cell holding 0: the access device and the Q side pull-down with QB at VDD
XA1 RBL RWL RQ1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as the cell's N3
* A row's WLEN passes a pass gate in the predecode and the replica's does not, so the replica's
* pull-down is longer than the cell alone asks.
XD1 RQ1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.36 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ the cell's N1 width, weaker by length; LEN trails the slowest sense output by 0.118 ns at ff, 1.98 V and -40 C

* The other 15 cells of a column as one access device on the bitline and one on the wordline,
* each drawn 15 cells wide with the cells' junction areas summed.
XIB RBL VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=5.22 as=5.22 pd=44.7 ps=44.7 $ 15 idle access drains on the bitline, gates low
XIW VSS RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.25 ad=5.22 as=5.22 pd=44.7 ps=44.7 $ 15 access gates on the wordline

* a column's periphery on the bitline: precharge, the write driver's output pair held off, sense
xpre RBL PRE_N VDD precharge
XWP RBL VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the write driver's XP6, off
XWN RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the write driver's XN6, off
xsense RBL RSO VSENSE VDD VSS sense

* wires: the bitline as drawn in the column, the wordline across 16 columns
crbl RBL VSS 15.4f
crwl RWL VSS 11.7f
.ends replica
