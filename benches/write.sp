seastore write: row slice writing 1 then 0 into one cell with the row's supply collapsed
.include $ROOT/benches/seqout.sp

.param tclk=10n
.param tstart=5n

* supplies, each through its own source impedance
vsup vdd_s 0 pwl(0 0 2n {vdd})
rsup vdd_s vdd 0.5
cdec vdd 0 20p
vlow vddl_s 0 pwl(0 0 2n {vddl})
rlow vddl_s vddl 2
cdecl vddl 0 10p
vseqs vdds 0 pwl(0 0 2n {vdd})

* The sequencer's outputs, timed as seqio times them: a phase enable follows CLK by tphase, a
* captured address or data bit by tflop, and WR_I rises tenable after CLK rises and falls
* tenable_fall after CLK falls. Each delay counts the input bridge and library step (24 ps) on
* top of seqio's output delay. The row slice needs only these edges, so the sequencer's logic
* and its XSPICE bridges are left out.
.param tphase=0.354n tflop=0.804n tenable=1.504n tenable_fall=0.454n
* seqio's output bridges ramp in 100 ps
.param td=100p

* every cycle writes: PRE_I is CLK inverted, WLEN_I is CLK, WR_I is CLK with a later rise
vpre n_pre_i 0 pulse({vdd} 0 {tstart + tphase} {td} {td} {tclk/2 - td} {tclk})
vwlen n_wlen_i 0 pulse(0 {vdd} {tstart + tphase} {td} {td} {tclk/2 - td} {tclk})
vwr n_wr_i 0 pulse(0 {vdd} {tstart + tenable} {td} {td} {tclk/2 + tenable_fall - tenable - td} {tclk})
vrd n_rd_i 0 0
* row 5 (A2 and A0 high) from the first edge on; data 0, 1, 0 in the three cycles
vadr n_adr 0 pwl(0 0 {tstart + tflop} 0 {tstart + tflop + td} {vdd})
vdata n_data 0 pwl(0 0 {tstart + tclk + tflop} 0 {tstart + tclk + tflop + td} {vdd}
+ {tstart + 2*tclk + tflop} {vdd} {tstart + 2*tclk + tflop + td} 0)

* the sequencer's output cells on its own supply
xout n_pre_i n_wlen_i n_wr_i n_rd_i n_adr 0 n_adr 0
+ n_data n_data n_data n_data n_data n_data n_data n_data n_data n_data n_data n_data n_data
+ n_data n_data n_data pre_i wlen_i wr_i rd_i aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vdds 0 seqout

* timing lines and row decoder
xctrl pre_i wlen_i wr_i rd_i pre_n wlen clp wen len vdd 0 ctrl
xrowdec aq0 aq1 aq2 aq3 wlen clp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ vdd 0 rowdec

* row 5 is the one written
* The other rows' switches never move in this bench and hold their VDDC at VDD through the
* restore PMOS, so each is kept as that device's on-resistance to keep the run short.
xrowsw5 wsel5 vddc5 vdd vddl 0 rowsw
xrowwell5 vddc5 0 rowwell
rvddc0 vdd vddc0 100
rvddc1 vdd vddc1 100
rvddc2 vdd vddc2 100
rvddc3 vdd vddc3 100
rvddc4 vdd vddc4 100
rvddc6 vdd vddc6 100
rvddc7 vdd vddc7 100
rvddc8 vdd vddc8 100
rvddc9 vdd vddc9 100
rvddc10 vdd vddc10 100
rvddc11 vdd vddc11 100
rvddc12 vdd vddc12 100
rvddc13 vdd vddc13 100
rvddc14 vdd vddc14 100
rvddc15 vdd vddc15 100

* column 0 holds the measured cell, xcol.xcell5
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq0 so0 vdd 0 column

* the other 15 cells of row 5, each on a bitline with its own periphery
xrow5c1 bl1 wl5 vddc5 0 bitcell5t
xpre1 bl1 pre_n vdd precharge
xwd1 dq1 wen bl1 vdd 0 wrdriver
xsen1 bl1 so1 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl1 bl1 0 15f
xrow5c2 bl2 wl5 vddc5 0 bitcell5t
xpre2 bl2 pre_n vdd precharge
xwd2 dq2 wen bl2 vdd 0 wrdriver
xsen2 bl2 so2 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl2 bl2 0 15f
xrow5c3 bl3 wl5 vddc5 0 bitcell5t
xpre3 bl3 pre_n vdd precharge
xwd3 dq3 wen bl3 vdd 0 wrdriver
xsen3 bl3 so3 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl3 bl3 0 15f
xrow5c4 bl4 wl5 vddc5 0 bitcell5t
xpre4 bl4 pre_n vdd precharge
xwd4 dq4 wen bl4 vdd 0 wrdriver
xsen4 bl4 so4 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl4 bl4 0 15f
xrow5c5 bl5 wl5 vddc5 0 bitcell5t
xpre5 bl5 pre_n vdd precharge
xwd5 dq5 wen bl5 vdd 0 wrdriver
xsen5 bl5 so5 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl5 bl5 0 15f
xrow5c6 bl6 wl5 vddc5 0 bitcell5t
xpre6 bl6 pre_n vdd precharge
xwd6 dq6 wen bl6 vdd 0 wrdriver
xsen6 bl6 so6 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl6 bl6 0 15f
xrow5c7 bl7 wl5 vddc5 0 bitcell5t
xpre7 bl7 pre_n vdd precharge
xwd7 dq7 wen bl7 vdd 0 wrdriver
xsen7 bl7 so7 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl7 bl7 0 15f
xrow5c8 bl8 wl5 vddc5 0 bitcell5t
xpre8 bl8 pre_n vdd precharge
xwd8 dq8 wen bl8 vdd 0 wrdriver
xsen8 bl8 so8 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl8 bl8 0 15f
xrow5c9 bl9 wl5 vddc5 0 bitcell5t
xpre9 bl9 pre_n vdd precharge
xwd9 dq9 wen bl9 vdd 0 wrdriver
xsen9 bl9 so9 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl9 bl9 0 15f
xrow5c10 bl10 wl5 vddc5 0 bitcell5t
xpre10 bl10 pre_n vdd precharge
xwd10 dq10 wen bl10 vdd 0 wrdriver
xsen10 bl10 so10 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl10 bl10 0 15f
xrow5c11 bl11 wl5 vddc5 0 bitcell5t
xpre11 bl11 pre_n vdd precharge
xwd11 dq11 wen bl11 vdd 0 wrdriver
xsen11 bl11 so11 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl11 bl11 0 15f
xrow5c12 bl12 wl5 vddc5 0 bitcell5t
xpre12 bl12 pre_n vdd precharge
xwd12 dq12 wen bl12 vdd 0 wrdriver
xsen12 bl12 so12 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl12 bl12 0 15f
xrow5c13 bl13 wl5 vddc5 0 bitcell5t
xpre13 bl13 pre_n vdd precharge
xwd13 dq13 wen bl13 vdd 0 wrdriver
xsen13 bl13 so13 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl13 bl13 0 15f
xrow5c14 bl14 wl5 vddc5 0 bitcell5t
xpre14 bl14 pre_n vdd precharge
xwd14 dq14 wen bl14 vdd 0 wrdriver
xsen14 bl14 so14 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl14 bl14 0 15f
xrow5c15 bl15 wl5 vddc5 0 bitcell5t
xpre15 bl15 pre_n vdd precharge
xwd15 dq15 wen bl15 vdd 0 wrdriver
xsen15 bl15 so15 vdd 0 sense
* 15 idle cells' junctions and 60 um of wire
cbl15 bl15 0 15f

* the measured column's latch and pin; LEN stays low in a write, and ctrl carries its line load
xlat0 so0 len dout0 vdd 0 doutlatch
cout0 dout0 0 20f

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
