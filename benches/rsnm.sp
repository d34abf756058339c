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
let cc = v(c)
let n = length(cc)
let c0 = cc[0,n-2]

* square side along each 45-degree line, 5T then 6T
let side5 = ((v(x52.q) + v(x52.qb)) - (v(x51.q) + v(x51.qb))) / 2
let side6 = ((v(x62.q) + v(x62.qb)) - (v(x61.q) + v(x61.qb))) / 2
let margin = vector(2)
let k = 0
while k lt 2
  let side = side5
  if k eq 1
    let side = side6
  end
  let s0 = side[0,n-2]
  let s1 = side[1,n-1]

  * metastable point
  * The curves meet again near the rails, where rounding can flip the sign of the
  * difference, so only crossings in the middle half of the sweep count.
  let fall = (s0 gt 0) and (s1 le 0) and (abs(c0) lt 0.5 * vecmax(cc))
  let nfall = mean(fall) * length(fall)

  * smaller lobe; a cell left with one stable state reads 0
  let margin[k] = 0
  if nfall gt 0
    let cmeta = mean(fall * c0) * length(fall) / nfall
    let low = cc lt cmeta
    let lobe_q0 = 1000 * vecmax(side * low - 10 * (1 - low))
    let lobe_q1 = 1000 * vecmax(-side * (1 - low) - 10 * low)
    let margin[k] = min(lobe_q0, lobe_q1)
  end
  let k = k + 1
end
let rsnm = margin[0]
let rsnm6t = margin[1]
let advantage = rsnm - rsnm6t
echo "rsnm_mv = $&rsnm"
echo "rsnm6t_mv = $&rsnm6t"
echo "advantage_mv = $&advantage"
.endc
.end
