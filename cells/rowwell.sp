* n-well strip of one row, on its VDDC
.subckt rowwell VDDC VSS area=0.001
* The combined model library carries the n-well to substrate junction (the card of the ngspice
* library's diode_ps2nw, scaled per corner) under the name diode_pd2nw.
* The strip of 16 drawn cells is 50.4 x 1.86 um, 93.7 um2 and 104.5 um of edge. Magic's
* extraction of the column already gives each cell's well its area capacitance, so in the macro
* only the edge is carried here, with a token area of 0.001 um2 because a zero area zeroes the
* whole diode. A slice whose row has schematic cells passes their wells' area.
XD1 VSS VDDC sky130_fd_pr__model__parasitic__diode_pd2nw area={area} perim=104.5
.ends rowwell
