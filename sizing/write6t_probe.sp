sizing probe: write of the 6T without assist, 1 then 0 then 1 into Q
vsup vdd 0 pwl(0 0 1n {vdd})

* wordline, 16 access gates and 60 um of wire, on for 3 ns in each write
vwl wl_s 0 pwl(0 0 6n 0 6.05n {vdd} 9n {vdd} 9.05n 0 16n 0 16.05n {vdd} 19n {vdd} 19.05n 0
+ 26n 0 26.05n {vdd} 29n {vdd} 29.05n 0)
rwl wl_s wl 500
cwl wl 0 20f

* bitline pair driven through 1k: Q gets 1, 0, 1
vbl bl_s 0 pwl(0 {vdd} 14n {vdd} 14.05n 0 24n 0 24.05n {vdd})
vblb blb_s 0 pwl(0 0 14n 0 14.05n {vdd} 24n {vdd} 24.05n 0)
rbl bl_s bl 1k
cbl bl 0 30f
rblb blb_s blb 1k
cblb blb 0 30f
x0 bl blb wl vdd 0 bitcell6t

vkvdd kvdd 0 {vdd}
.save v(wl) v(x0.q) v(x0.qb) v(kvdd)
.tran 10p 35n 0 0.2n

.control
run
meas tran vd find v(kvdd) at=1n
let half = 0.5*vd
meas tran wlup when v(wl)=$&half rise=2 from=0 to=25n
let diff = v(x0.qb) - v(x0.q)
* a cell that never flips keeps this default
let cross = 25n
meas tran cross when diff=0 rise=1 from=$&wlup to=25n
let flip = (cross - wlup)*1e9
meas tran q1 find v(x0.q) at=13.9n
meas tran q0 find v(x0.q) at=23.9n
meas tran q2 find v(x0.q) at=34.9n
let held = (q1 gt half) * (q0 lt half) * (q2 gt half)
if held eq 0
  let flip = 1000
end
echo "flip6t_ns = $&flip"
echo "held6t = $&held"
.endc
.end
