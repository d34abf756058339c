* read static noise margin of bitcell5t
.param vdd=1.8

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* row and column lines, one set per half cell
* The bitline source stands for the precharge device, the VDDC source for the
* row switch PMOS. The resistors carry the cell's read current, so the bitline
* sags a little as it would in the column.
rwl1 vdd wl1 1k
* wordline, 60 um of metal and 16 access gates
cwl1 wl1 0 15f
rbl1 vdd bl1 100
* bitline, 60 um of metal and 16 access drains
cbl1 bl1 0 15f
rvddc1 vdd vddc1 100
* row supply, 60 um of metal
cvddc1 vddc1 0 12f
x1 bl1 wl1 vddc1 vss bitcell5t

rwl2 vdd wl2 1k
cwl2 wl2 0 15f
rbl2 vdd bl2 100
cbl2 bl2 0 15f
rvddc2 vdd vddc2 100
cvddc2 vddc2 0 12f
x2 bl2 wl2 vddc2 vss bitcell5t

* 45-degree forcing
* Each half cell is forced along lines Q - QB = c, so both curves share the
* rotated axis c and a lobe's square side is half the difference of Q + QB.
vsweep u 0 0
ec c 0 u 0 {vdd}
e1 x1.qb 0 x1.q c 1
e2 x2.q c x2.qb 0 1

.dc vsweep -1 1 0.001
.save v(c) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb)

.control
set num_threads=1
run
let cc = v(c)

* square side along each 45-degree line
let side = ((v(x2.q) + v(x2.qb)) - (v(x1.q) + v(x1.qb))) / 2
let n = length(side)
let s0 = side[0,n-2]
let s1 = side[1,n-1]
let c0 = cc[0,n-2]

* metastable point
* The curves meet again near the rails, where rounding can flip the sign of
* the difference, so only crossings in the middle half of the sweep count.
let fall = (s0 gt 0) and (s1 le 0) and (abs(c0) lt 0.5 * vecmax(cc))
let nfall = mean(fall) * length(fall)

* largest square in each lobe
* A cell left with one stable state has no falling crossing and reads 0.
if nfall gt 0
  let cmeta = mean(fall * c0) * length(fall) / nfall
  let low = cc lt cmeta
  let lobe_q0 = 1000 * vecmax(side * low - 10 * (1 - low))
  let lobe_q1 = 1000 * vecmax(-side * (1 - low) - 10 * low)
else
  let lobe_q0 = 0
  let lobe_q1 = 0
end
let rsnm = lobe_q0
if lobe_q1 lt lobe_q0
  let rsnm = lobe_q1
end
echo "lobe_q0_mv = $&lobe_q0"
echo "lobe_q1_mv = $&lobe_q1"
echo "rsnm_mv = $&rsnm"
.endc
.end
