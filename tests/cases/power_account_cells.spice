* The cells of the power account case
.subckt seastore WLEN_I DOUT0 VDD VSS VDDL
xctrl WLEN_I WLEN VDD VSS ctrl wn=2
cwire WLEN VSS 10f
xdout0 WLEN DOUT0 VDD VSS doutlatch
.ends seastore

.subckt ctrl I O VDD VSS wn=0.42
XP O I VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN O I VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
calpha alpha VSS 5f
cbeta beta VSS 4f
cgamma gamma VSS 3f
cdelta delta VSS 2f
cepsilon epsilon VSS 1f
.ends ctrl

.subckt doutlatch SO DOUT VDD VSS
XP DOUT SO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN DOUT SO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends doutlatch
