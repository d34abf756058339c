seastore write: row slice writing 1 then 0 into one cell with the row's supply collapsed

.param tclk=10n
.param tstart=5n
.param thigh={tclk/2}
* the write of 1 in cycle 1, after a cycle writing 0
.param twrite1={tstart + tclk}
.param supply_start=0

.include $ROOT/benches/row_slice.sp

* measurement aids: storage node against 90% and 10% of its own VDDC
bq90 q90 0 v='v(xcol.xcell5.q) - 0.9*v(vddc5)'
bq10 q10 0 v='v(xcol.xcell5.q) - 0.1*v(vddc5)'

* bench constants read back in the control section
vkclk kclk 0 {tclk}
vkstart kstart 0 {tstart}
vkvdd kvdd 0 {vdd}
vkvddl kvddl 0 {vddl}

.save v(kclk) v(kstart) v(kvdd) v(kvddl) v(q90) v(q10) v(wl5) v(vddc5) v(clp)
.save v(xcol.xcell5.q) v(xcol.xcell5.qb)
.save v(xrow5c1.q) v(xrow5c1.qb) v(xrow5c2.q) v(xrow5c2.qb) v(xrow5c3.q) v(xrow5c3.qb) v(xrow5c4.q) v(xrow5c4.qb) v(xrow5c5.q) v(xrow5c5.qb) v(xrow5c6.q) v(xrow5c6.qb) v(xrow5c7.q) v(xrow5c7.qb) v(xrow5c8.q) v(xrow5c8.qb) v(xrow5c9.q) v(xrow5c9.qb) v(xrow5c10.q) v(xrow5c10.qb) v(xrow5c11.q) v(xrow5c11.qb) v(xrow5c12.q) v(xrow5c12.qb) v(xrow5c13.q) v(xrow5c13.qb) v(xrow5c14.q) v(xrow5c14.qb) v(xrow5c15.q) v(xrow5c15.qb)

* Without the sequencer's XSPICE devices ngspice would take its default trtol of 7, whose steps
* are too coarse for a flip of 80 ps at tt; trtol=1 keeps the steps that the sequencer forced.
.options trtol=1 bypass=1
.tran 20p {tstart + 3*tclk} 0 0.5n

.control
run
meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
meas tran vl find v(kvddl) at=1n

* write of 1 in cycle 1, of 0 in cycle 2
let c1 = t0 + tc
let c2 = t0 + 2*tc
let c3 = t0 + 3*tc
let half = 0.5*vd
meas tran wl1 when v(wl5)=$&half rise=1 from=$&c1 to=$&c2
meas tran wl0 when v(wl5)=$&half rise=1 from=$&c2 to=$&c3
* A cell that never crosses keeps these ends of its cycle, and its held value marks the miss.
* Either write can cross close to WL's 50% point (the write of 0 before it, the write of 1
* within 70 ps after it at ff), so each is searched from the start of its cycle.
let q1 = c2
let q0 = c3
meas tran q1 when v(q90)=0 rise=last from=$&c1 to=$&c2
meas tran q0 when v(q10)=0 fall=last from=$&c2 to=$&c3

* values held once the wordline is down
let e1 = c2 - 0.2n
let e0 = c3 - 0.2n
meas tran qa find v(xcol.xcell5.q) at=$&e1
meas tran qba find v(xcol.xcell5.qb) at=$&e1
meas tran qb find v(xcol.xcell5.q) at=$&e0
meas tran qbb find v(xcol.xcell5.qb) at=$&e0
let held1 = (qa gt half) * (qba lt half)
let held0 = (qb lt half) * (qbb gt half)

* the row's other 15 cells write the same data and must hold it too
meas tran q1a find v(xrow5c1.q) at=$&e1
meas tran q1b find v(xrow5c1.q) at=$&e0
meas tran q2a find v(xrow5c2.q) at=$&e1
meas tran q2b find v(xrow5c2.q) at=$&e0
meas tran q3a find v(xrow5c3.q) at=$&e1
meas tran q3b find v(xrow5c3.q) at=$&e0
meas tran q4a find v(xrow5c4.q) at=$&e1
meas tran q4b find v(xrow5c4.q) at=$&e0
meas tran q5a find v(xrow5c5.q) at=$&e1
meas tran q5b find v(xrow5c5.q) at=$&e0
meas tran q6a find v(xrow5c6.q) at=$&e1
meas tran q6b find v(xrow5c6.q) at=$&e0
meas tran q7a find v(xrow5c7.q) at=$&e1
meas tran q7b find v(xrow5c7.q) at=$&e0
meas tran q8a find v(xrow5c8.q) at=$&e1
meas tran q8b find v(xrow5c8.q) at=$&e0
meas tran q9a find v(xrow5c9.q) at=$&e1
meas tran q9b find v(xrow5c9.q) at=$&e0
meas tran q10a find v(xrow5c10.q) at=$&e1
meas tran q10b find v(xrow5c10.q) at=$&e0
meas tran q11a find v(xrow5c11.q) at=$&e1
meas tran q11b find v(xrow5c11.q) at=$&e0
meas tran q12a find v(xrow5c12.q) at=$&e1
meas tran q12b find v(xrow5c12.q) at=$&e0
meas tran q13a find v(xrow5c13.q) at=$&e1
meas tran q13b find v(xrow5c13.q) at=$&e0
meas tran q14a find v(xrow5c14.q) at=$&e1
meas tran q14b find v(xrow5c14.q) at=$&e0
meas tran q15a find v(xrow5c15.q) at=$&e1
meas tran q15b find v(xrow5c15.q) at=$&e0
let row_held = 1
let row_held = row_held * (q1a gt half) * (q1b lt half)
let row_held = row_held * (q2a gt half) * (q2b lt half)
let row_held = row_held * (q3a gt half) * (q3b lt half)
let row_held = row_held * (q4a gt half) * (q4b lt half)
let row_held = row_held * (q5a gt half) * (q5b lt half)
let row_held = row_held * (q6a gt half) * (q6b lt half)
let row_held = row_held * (q7a gt half) * (q7b lt half)
let row_held = row_held * (q8a gt half) * (q8b lt half)
let row_held = row_held * (q9a gt half) * (q9b lt half)
let row_held = row_held * (q10a gt half) * (q10b lt half)
let row_held = row_held * (q11a gt half) * (q11b lt half)
let row_held = row_held * (q12a gt half) * (q12b lt half)
let row_held = row_held * (q13a gt half) * (q13b lt half)
let row_held = row_held * (q14a gt half) * (q14b lt half)
let row_held = row_held * (q15a gt half) * (q15b lt half)

* a write that does not hold counts as never done
let w1 = (q1 - wl1)*1e9
let w0 = (q0 - wl0)*1e9
let write = w1
if w0 gt w1
  let write = w0
end
if held1 eq 0 or held0 eq 0 or row_held eq 0
  let write = 1000
end

* collapse and recovery of the row supply in the write of 1
let low = vl + 0.05
let high = 0.95*vd
meas tran clpon when v(clp)=$&half rise=1 from=$&c1 to=$&c2
meas tran clpoff when v(clp)=$&half fall=1 from=$&c1 to=$&c2
meas tran down when v(vddc5)=$&low fall=1 from=$&c1 to=$&c2
meas tran up when v(vddc5)=$&high rise=1 from=$&clpoff to=$&c2
let collapse = (down - clpon)*1e9
let recovery = (up - clpoff)*1e9

* largest forward bias of a storage node above the collapsed row's VDDC, over the row's cells
let bias = vecmax(max(v(xcol.xcell5.q), v(xcol.xcell5.qb)) - v(vddc5))
let bias = max(bias, vecmax(max(v(xrow5c1.q), v(xrow5c1.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c2.q), v(xrow5c2.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c3.q), v(xrow5c3.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c4.q), v(xrow5c4.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c5.q), v(xrow5c5.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c6.q), v(xrow5c6.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c7.q), v(xrow5c7.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c8.q), v(xrow5c8.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c9.q), v(xrow5c9.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c10.q), v(xrow5c10.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c11.q), v(xrow5c11.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c12.q), v(xrow5c12.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c13.q), v(xrow5c13.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c14.q), v(xrow5c14.qb)) - v(vddc5)))
let bias = max(bias, vecmax(max(v(xrow5c15.q), v(xrow5c15.qb)) - v(vddc5)))

echo "write_ns = $&write"
echo "write1_ns = $&w1"
echo "write0_ns = $&w0"
echo "held1 = $&held1"
echo "held0 = $&held0"
echo "row_held = $&row_held"
echo "collapse_ns = $&collapse"
echo "recovery_ns = $&recovery"
echo "forward_bias_v = $&bias"
.endc
.end
