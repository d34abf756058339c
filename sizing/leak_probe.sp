sizing probe: standby current of one cell holding 1 and one holding 0
vsup vdd 0 {vdd}
rwl1 wl 0 1k
x1 vdd wl vdd 0 bitcell5t
x0 vdd wl vdd0 0 bitcell5t
vcell0 vdd vdd0 0
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x0.q)=0 v(x0.qb)={vdd}
.tran 0.1n 20n
.control
run
meas tran itotal avg i(vsup) from=10n to=20n
meas tran izero avg i(vcell0) from=10n to=20n
meas tran q1 find v(x1.q) at=20n
meas tran q0 find v(x0.q) at=20n
let one_na = (-itotal - izero)*1e9 - 0
let zero_na = izero*1e9
echo "one_na = $&one_na"
echo "zero_na = $&zero_na"
echo "q1_v = $&q1"
echo "q0_v = $&q0"
.endc
.end
