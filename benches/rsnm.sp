* read margin of bitcell5t against the iso-area bitcell6t, both in one run
.param vdd=1.8

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* row and column lines, one set per half cell
* The bitline sources stand for the precharge devices, the VDDC source for the row switch PMOS.
* The resistors carry the cell's read current, so the lines sag as they would in a column.
rwl vdd wl 1k
* wordline, 60 um of metal and 16 access gates per half cell
cwl wl 0 60f

* 5T, one copy forced on QB and one on Q
rbl51 vdd bl51 100
cbl51 bl51 0 15f
rvddc51 vdd vddc51 100
cvddc51 vddc51 0 12f
x51 bl51 wl vddc51 vss bitcell5t
rbl52 vdd bl52 100
cbl52 bl52 0 15f
rvddc52 vdd vddc52 100
cvddc52 vddc52 0 12f
x52 bl52 wl vddc52 vss bitcell5t

* 6T, likewise
rbl61 vdd bl61 100
cbl61 bl61 0 15f
rblb61 vdd blb61 100
cblb61 blb61 0 15f
x61 bl61 blb61 wl vdd vss bitcell6t
rbl62 vdd bl62 100
cbl62 bl62 0 15f
rblb62 vdd blb62 100
cblb62 blb62 0 15f
x62 bl62 blb62 wl vdd vss bitcell6t

* 45-degree forcing
* Each half cell is forced along lines Q - QB = c, so both curves share the rotated axis c and
* a lobe's square side is half the difference of Q + QB between the curves.
vsweep u 0 0
ec c 0 u 0 {vdd}
e51 x51.qb 0 x51.q c 1
e52 x52.q c x52.qb 0 1
e61 x61.qb 0 x61.q c 1
e62 x62.q c x62.qb 0 1

.dc vsweep -1 1 0.001
.save v(c) v(x51.q) v(x51.qb) v(x52.q) v(x52.qb) v(x61.q) v(x61.qb) v(x62.q) v(x62.qb)

.control
set num_threads=1
run
.include $ROOT/benches/measure/rsnm.sp
.endc
.end
