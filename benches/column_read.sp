seastore column read: write 0 into cell 0, precharge, read it back, wordline to SO
.param vdd=1.8
.param vddl=0.8
.param tedge=0.1n

* supplies, ramped so the cells start from power-up
vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0

* write of 0 to cell 0 from 4 ns, precharge from 9 ns, read from 13 ns
* Row 0's supply collapses toward VDDL around the write wordline and is back before it falls,
* as rowsw and ctrl do in the macro.
vwl0 wl0_s 0 pwl(0 0 5n 0 {5n+tedge} {vdd} 7n {vdd} {7n+tedge} 0
+ 13n 0 {13n+tedge} {vdd} 17n {vdd} {17n+tedge} 0)
rwl0 wl0_s wl0 500
* the same wordline in the row's other 15 columns
cwl0 wl0 0 15f
vvddc0 vddc0_s 0 pwl(0 0 1n {vdd} 4n {vdd} {4n+tedge} {vddl} 6.2n {vddl} {6.2n+tedge} {vdd})
rvddc0 vddc0_s vddc0 100
* row 0's n-well strip across the macro
cvddc0 vddc0 0 55f
vpre pre_n_s 0 pwl(0 0 3n 0 {3n+tedge} {vdd} 9n {vdd} {9n+tedge} 0 12.5n 0 {12.5n+tedge} {vdd})
rpre pre_n_s pre_n 500
vwen wen_s 0 pwl(0 0 4n 0 {4n+tedge} {vdd} 7.5n {vdd} {7.5n+tedge} 0)
rwen wen_s wen 500
vd d_s 0 0
rd d_s d 500

* sense supply: this column's share of the hvt header in ctrl, held on for the whole run
xhead vsense 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idle rows: wordlines held low, supplies at VDD
rwloff wloff 0 100
rvddcon vdd vddcon 100

xcol wl0 wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ vddc0 vddcon vddcon vddcon vddcon vddcon vddcon vddcon vddcon vddcon vddcon vddcon vddcon
+ vddcon vddcon vddcon pre_n wen d so vsense vdd vss column

* SO's load: the output latch's input pair (hvt PMOS 1.5/0.15 and NMOS 0.64/0.15, about 3 fF
* of gate) and 1 fF of wire. A latch instance would leave the row on the schematic, since the
* latch has no layout.
cso so 0 4f

.save v(vdd) v(wl0) v(so) v(vsense) v(xcol.bl) v(xcol.xcell0.q)
.tran 5p 20n

.control
set num_threads=1
run
meas tran vd find v(vdd) at=12n
let half = 0.5 * vd
meas tran wl_to_so trig v(wl0) val=$&half rise=1 td=12n targ v(so) val=$&half rise=1 td=12n
meas tran q_end find v(xcol.xcell0.q) at=17n
let wl_to_so_ns = wl_to_so * 1e9
echo "wl_to_so_ns = $&wl_to_so_ns"
echo "q_after_read_v = $&q_end"
.endc
.end
