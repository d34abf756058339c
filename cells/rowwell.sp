* n-well strip of one row, on its VDDC
.subckt rowwell VDDC VSS
* The combined model library carries the n-well to substrate junction (the card of the ngspice
* library's diode_ps2nw, scaled per corner) under the name diode_pd2nw.
* 16 cells of 4.0 x 1.5 um well joined into one strip, area in um2 and edge in um
XD1 VSS VDDC sky130_fd_pr__model__parasitic__diode_pd2nw area=96 perim=131
.ends rowwell
