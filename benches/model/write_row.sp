seastore model block: the row slice writing 1 then 0 into one cell at the deck's VDDL and CLK high phase

.param tclk=10n
.param tstart=5n
* The model bench gives thigh, CLK's high phase from 50% to 50%, VDDL and cycles. The supplies
* are up from the start and the row's cells start at 0 by .ic, so the write of 1 comes first
* and the run needs two cycles where the write bench takes three. With cycles 1 the run stops
* after the write of 1, whose waveforms are the same as in the run of two.
.param twrite1={tstart}
.param supply_start=1
.param address_start=0

.include $ROOT/benches/row_slice.sp

* CLK at the pins, for reference only
vclk clk 0 pulse(0 {vdd} {tstart - td/2} {td} {td} {thigh - td} {tclk})

* row 5 starts at 0
.ic v(xcol0.xcell5.q)=0 v(xcol0.xcell5.qb)={vdd}
.ic v(xcol1.xcell5.q)=0 v(xcol1.xcell5.qb)={vdd}
.ic v(xcol2.xcell5.q)=0 v(xcol2.xcell5.qb)={vdd}
.ic v(xcol3.xcell5.q)=0 v(xcol3.xcell5.qb)={vdd}
.ic v(xcol4.xcell5.q)=0 v(xcol4.xcell5.qb)={vdd}
.ic v(xcol5.xcell5.q)=0 v(xcol5.xcell5.qb)={vdd}
.ic v(xcol6.xcell5.q)=0 v(xcol6.xcell5.qb)={vdd}
.ic v(xcol7.xcell5.q)=0 v(xcol7.xcell5.qb)={vdd}
.ic v(xcol8.xcell5.q)=0 v(xcol8.xcell5.qb)={vdd}
.ic v(xcol9.xcell5.q)=0 v(xcol9.xcell5.qb)={vdd}
.ic v(xcol10.xcell5.q)=0 v(xcol10.xcell5.qb)={vdd}
.ic v(xcol11.xcell5.q)=0 v(xcol11.xcell5.qb)={vdd}
.ic v(xcol12.xcell5.q)=0 v(xcol12.xcell5.qb)={vdd}
.ic v(xcol13.xcell5.q)=0 v(xcol13.xcell5.qb)={vdd}
.ic v(xcol14.xcell5.q)=0 v(xcol14.xcell5.qb)={vdd}
.ic v(xcol15.xcell5.q)=0 v(xcol15.xcell5.qb)={vdd}

* storage node against 90% and 10% of its own VDDC
bq90 q90 0 v='v(xcol0.xcell5.q) - 0.9*v(vddc5)'
bq10 q10 0 v='v(xcol0.xcell5.q) - 0.1*v(vddc5)'

* bench constants read back in the control section
vkclk kclk 0 {tclk}
vkstart kstart 0 {tstart}
vkvdd kvdd 0 {vdd}
vkvddl kvddl 0 {vddl}
vkcycles kcycles 0 {cycles}

.save v(kcycles) v(kclk) v(kstart) v(kvdd) v(kvddl) v(clk) v(wl5) v(q90) v(q10)
.save v(xcol0.xcell5.q) v(xcol0.xcell5.qb)
.save v(xcol1.xcell5.q) v(xcol2.xcell5.q) v(xcol3.xcell5.q) v(xcol4.xcell5.q) v(xcol5.xcell5.q) v(xcol6.xcell5.q) v(xcol7.xcell5.q) v(xcol8.xcell5.q) v(xcol9.xcell5.q) v(xcol10.xcell5.q) v(xcol11.xcell5.q) v(xcol12.xcell5.q) v(xcol13.xcell5.q) v(xcol14.xcell5.q) v(xcol15.xcell5.q)

* trtol 1 and bypass as in the write bench
.options trtol=1 bypass=1
.tran 20p {tstart + cycles*tclk} 0 0.5n

.control
run
meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
meas tran vl find v(kvddl) at=1n
meas tran ncyc find v(kcycles) at=1n
let half = 0.5*vd

* write of 1 in cycle 0
let c0 = t0
let c1 = t0 + tc
let c2 = t0 + 2*tc
let c0m = c0 - 0.5n
let c1m = c1 - 0.5n
meas tran tclk1 when v(clk)=$&half rise=1 from=$&c0m to=$&c1
meas tran tfall1 when v(clk)=$&half fall=1 from=$&tclk1 to=$&c1
let high1 = tfall1 - tclk1
meas tran twl1 when v(wl5)=$&half rise=1 from=$&c0 to=$&c1

* A cell that never crosses keeps the end of its cycle, and its held value marks the miss.
let tq1 = c1
meas tran tq1 when v(q90)=0 rise=last from=$&c0 to=$&c1

* the 1 held once the wordline is down, in all 16 cells of the row
let e1 = c1 - 0.2n
meas tran qa find v(xcol0.xcell5.q) at=$&e1
meas tran qba find v(xcol0.xcell5.qb) at=$&e1
let held = (qa gt half) * (qba lt half)
meas tran r1a find v(xcol1.xcell5.q) at=$&e1
let held = held * (r1a gt half)
meas tran r2a find v(xcol2.xcell5.q) at=$&e1
let held = held * (r2a gt half)
meas tran r3a find v(xcol3.xcell5.q) at=$&e1
let held = held * (r3a gt half)
meas tran r4a find v(xcol4.xcell5.q) at=$&e1
let held = held * (r4a gt half)
meas tran r5a find v(xcol5.xcell5.q) at=$&e1
let held = held * (r5a gt half)
meas tran r6a find v(xcol6.xcell5.q) at=$&e1
let held = held * (r6a gt half)
meas tran r7a find v(xcol7.xcell5.q) at=$&e1
let held = held * (r7a gt half)
meas tran r8a find v(xcol8.xcell5.q) at=$&e1
let held = held * (r8a gt half)
meas tran r9a find v(xcol9.xcell5.q) at=$&e1
let held = held * (r9a gt half)
meas tran r10a find v(xcol10.xcell5.q) at=$&e1
let held = held * (r10a gt half)
meas tran r11a find v(xcol11.xcell5.q) at=$&e1
let held = held * (r11a gt half)
meas tran r12a find v(xcol12.xcell5.q) at=$&e1
let held = held * (r12a gt half)
meas tran r13a find v(xcol13.xcell5.q) at=$&e1
let held = held * (r13a gt half)
meas tran r14a find v(xcol14.xcell5.q) at=$&e1
let held = held * (r14a gt half)
meas tran r15a find v(xcol15.xcell5.q) at=$&e1
let held = held * (r15a gt half)
echo "write1_high_s = $&high1"
echo "write1_wl_s = $&twl1"
echo "write1_q_s = $&tq1"

* write of 0 in cycle 1, and the 0 held in all 16 cells
if ncyc gt 1.5
  meas tran tclk0 when v(clk)=$&half rise=1 from=$&c1m to=$&c2
  meas tran tfall0 when v(clk)=$&half fall=1 from=$&tclk0 to=$&c2
  let high0 = tfall0 - tclk0
  meas tran twl0 when v(wl5)=$&half rise=1 from=$&c1 to=$&c2
  let tq0 = c2
  meas tran tq0 when v(q10)=0 fall=last from=$&c1 to=$&c2
  let e0 = c2 - 0.2n
  meas tran qb find v(xcol0.xcell5.q) at=$&e0
  meas tran qbb find v(xcol0.xcell5.qb) at=$&e0
  let held = held * (qb lt half) * (qbb gt half)
  meas tran r1b find v(xcol1.xcell5.q) at=$&e0
  let held = held * (r1b lt half)
  meas tran r2b find v(xcol2.xcell5.q) at=$&e0
  let held = held * (r2b lt half)
  meas tran r3b find v(xcol3.xcell5.q) at=$&e0
  let held = held * (r3b lt half)
  meas tran r4b find v(xcol4.xcell5.q) at=$&e0
  let held = held * (r4b lt half)
  meas tran r5b find v(xcol5.xcell5.q) at=$&e0
  let held = held * (r5b lt half)
  meas tran r6b find v(xcol6.xcell5.q) at=$&e0
  let held = held * (r6b lt half)
  meas tran r7b find v(xcol7.xcell5.q) at=$&e0
  let held = held * (r7b lt half)
  meas tran r8b find v(xcol8.xcell5.q) at=$&e0
  let held = held * (r8b lt half)
  meas tran r9b find v(xcol9.xcell5.q) at=$&e0
  let held = held * (r9b lt half)
  meas tran r10b find v(xcol10.xcell5.q) at=$&e0
  let held = held * (r10b lt half)
  meas tran r11b find v(xcol11.xcell5.q) at=$&e0
  let held = held * (r11b lt half)
  meas tran r12b find v(xcol12.xcell5.q) at=$&e0
  let held = held * (r12b lt half)
  meas tran r13b find v(xcol13.xcell5.q) at=$&e0
  let held = held * (r13b lt half)
  meas tran r14b find v(xcol14.xcell5.q) at=$&e0
  let held = held * (r14b lt half)
  meas tran r15b find v(xcol15.xcell5.q) at=$&e0
  let held = held * (r15b lt half)
  echo "write0_high_s = $&high0"
  echo "write0_wl_s = $&twl0"
  echo "write0_q_s = $&tq0"
end
echo "held = $&held"
echo "vddl_v = $&vl"
.endc
.end
