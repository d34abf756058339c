sizing probe: flip of one cell in a collapsed row of 16
.param tcol=1.2n
.param thold=3n

* supplies
vsup vdd 0 pwl(0 0 1n {vdd})
vlow vddl 0 pwl(0 0 1n {vddl})

* writes of 0, 1 and 0 at 5, 15 and 25 ns; the row collapses for tcol before the wordline
* rises and stays down thold after it, longer than any flip, so the flip is timed alone
vsel wsel_s 0 pwl(0 0 5n 0 5.05n {vdd} {5n + tcol + thold} {vdd} {5.05n + tcol + thold} 0
+ 15n 0 15.05n {vdd} {15n + tcol + thold} {vdd} {15.05n + tcol + thold} 0
+ 25n 0 25.05n {vdd} {25n + tcol + thold} {vdd} {25.05n + tcol + thold} 0)
rsel wsel_s wsel 300
xsw wsel vddc vdd vddl 0 rowsw
xwell vddc 0 rowwell

* wordline, 16 access gates and 60 um of wire; it falls 0.5 ns after the row recovers
vwl wl_s 0 pwl(0 0 {5n + tcol} 0 {5.05n + tcol} {vdd} {5n + tcol + thold + 0.8n} {vdd}
+ {5.05n + tcol + thold + 0.8n} 0 {15n + tcol} 0 {15.05n + tcol} {vdd}
+ {15n + tcol + thold + 0.8n} {vdd} {15.05n + tcol + thold + 0.8n} 0
+ {25n + tcol} 0 {25.05n + tcol} {vdd} {25n + tcol + thold + 0.8n} {vdd}
+ {25.05n + tcol + thold + 0.8n} 0)
rwl wl_s wl 500
cwl wl 0 12f

* bitlines driven through 1k: 0, then 1 from 14 to 24 ns, then 0
vbl bl_s 0 pwl(0 0 14n 0 14.05n {vdd} 24n {vdd} 24.05n 0)
rbl0 bl_s bl0 1k
cbl0 bl0 0 30f
x0 bl0 wl vddc 0 bitcell5t
rbl1 bl_s bl1 1k
cbl1 bl1 0 30f
x1 bl1 wl vddc 0 bitcell5t
rbl2 bl_s bl2 1k
cbl2 bl2 0 30f
x2 bl2 wl vddc 0 bitcell5t
rbl3 bl_s bl3 1k
cbl3 bl3 0 30f
x3 bl3 wl vddc 0 bitcell5t
rbl4 bl_s bl4 1k
cbl4 bl4 0 30f
x4 bl4 wl vddc 0 bitcell5t
rbl5 bl_s bl5 1k
cbl5 bl5 0 30f
x5 bl5 wl vddc 0 bitcell5t
rbl6 bl_s bl6 1k
cbl6 bl6 0 30f
x6 bl6 wl vddc 0 bitcell5t
rbl7 bl_s bl7 1k
cbl7 bl7 0 30f
x7 bl7 wl vddc 0 bitcell5t
rbl8 bl_s bl8 1k
cbl8 bl8 0 30f
x8 bl8 wl vddc 0 bitcell5t
rbl9 bl_s bl9 1k
cbl9 bl9 0 30f
x9 bl9 wl vddc 0 bitcell5t
rbl10 bl_s bl10 1k
cbl10 bl10 0 30f
x10 bl10 wl vddc 0 bitcell5t
rbl11 bl_s bl11 1k
cbl11 bl11 0 30f
x11 bl11 wl vddc 0 bitcell5t
rbl12 bl_s bl12 1k
cbl12 bl12 0 30f
x12 bl12 wl vddc 0 bitcell5t
rbl13 bl_s bl13 1k
cbl13 bl13 0 30f
x13 bl13 wl vddc 0 bitcell5t
rbl14 bl_s bl14 1k
cbl14 bl14 0 30f
x14 bl14 wl vddc 0 bitcell5t
rbl15 bl_s bl15 1k
cbl15 bl15 0 30f
x15 bl15 wl vddc 0 bitcell5t

vkvdd kvdd 0 {vdd}
.save v(wl) v(vddc) v(x0.q) v(x0.qb) v(kvdd) @m.x0.xn2.msky130_fd_pr__nfet_01v8_lvt[vth]

.tran 10p 35n 0 0.2n

.control
run
meas tran vd find v(kvdd) at=1n
let half = 0.5*vd
meas tran wlup when v(wl)=$&half rise=2 from=0 to=25n
let diff = v(x0.q) - v(x0.qb)
* a cell that never flips keeps this default
let cross = 25n
meas tran cross when diff=0 rise=1 from=$&wlup to=25n
let flip = (cross - wlup)*1e9
let probe = wlup + 0.35n
meas tran qp find v(x0.q) at=$&probe
meas tran vth find @m.x0.xn2.msky130_fd_pr__nfet_01v8_lvt[vth] at=$&probe
let headroom = qp - vth
meas tran vlow find v(vddc) at=$&wlup
meas tran q1 find v(x0.q) at=24.9n
meas tran qb1 find v(x0.qb) at=24.9n
meas tran q0 find v(x0.q) at=34.9n
let held = (q1 gt half) * (qb1 lt half) * (q0 lt half)
if held eq 0
  let flip = 1000
end
echo "flip_ns = $&flip"
echo "headroom_v = $&headroom"
echo "vddc_at_wl_v = $&vlow"
echo "held = $&held"
.endc
.end
