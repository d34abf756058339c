seastore model block: the row slice writing 1 then 0 into one cell at the deck's VDDL
.include $ROOT/benches/seqout.sp

.param tclk=10n
.param tstart=5n

* The supplies are up from the start and the row's cells start at 0 by .ic, so the write of 1
* comes first and the run needs two cycles where the write bench takes three.
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
cdec vdd 0 20p
vlow vddl_s 0 {vddl}
rlow vddl_s vddl 2
cdecl vddl 0 10p
vseqs vdds 0 {vdd}

* the sequencer's outputs, timed as in the write bench
.param tphase=0.354n tflop=0.604n tenable=1.204n
.param td=100p
vpre n_pre_i 0 pulse({vdd} 0 {tstart + tphase} {td} {td} {tclk/2 - td} {tclk})
vwlen n_wlen_i 0 pulse(0 {vdd} {tstart + tphase} {td} {td} {tclk/2 - td} {tclk})
vwr n_wr_i 0 pulse(0 {vdd} {tstart + tenable} {td} {td} {tclk/2 + tphase - tenable - td} {tclk})
vrd n_rd_i 0 0
* row 5 (A2 and A0 high) from the first edge on; data 1, then 0
vadr n_adr 0 pwl(0 0 {tstart + tflop} 0 {tstart + tflop + td} {vdd})
vdata n_data 0 pwl(0 0 {tstart + tflop} 0 {tstart + tflop + td} {vdd}
+ {tstart + tclk + tflop} {vdd} {tstart + tclk + tflop + td} 0)
* CLK at the pins, for reference only
vclk clk 0 pulse(0 {vdd} {tstart - td/2} {td} {td} {tclk/2 - td} {tclk})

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

* the other 15 cells of row 5, each on a bitline with its own periphery, whose cbl is 15 idle
* cells' junctions and 60 um of wire
xrow5c1 bl1 wl5 vddc5 0 bitcell5t
xpre1 bl1 pre_n vdd precharge
xwd1 dq1 wen bl1 vdd 0 wrdriver
xsen1 bl1 so1 vdd 0 sense
cbl1 bl1 0 15f
xrow5c2 bl2 wl5 vddc5 0 bitcell5t
xpre2 bl2 pre_n vdd precharge
xwd2 dq2 wen bl2 vdd 0 wrdriver
xsen2 bl2 so2 vdd 0 sense
cbl2 bl2 0 15f
xrow5c3 bl3 wl5 vddc5 0 bitcell5t
xpre3 bl3 pre_n vdd precharge
xwd3 dq3 wen bl3 vdd 0 wrdriver
xsen3 bl3 so3 vdd 0 sense
cbl3 bl3 0 15f
xrow5c4 bl4 wl5 vddc5 0 bitcell5t
xpre4 bl4 pre_n vdd precharge
xwd4 dq4 wen bl4 vdd 0 wrdriver
xsen4 bl4 so4 vdd 0 sense
cbl4 bl4 0 15f
xrow5c5 bl5 wl5 vddc5 0 bitcell5t
xpre5 bl5 pre_n vdd precharge
xwd5 dq5 wen bl5 vdd 0 wrdriver
xsen5 bl5 so5 vdd 0 sense
cbl5 bl5 0 15f
xrow5c6 bl6 wl5 vddc5 0 bitcell5t
xpre6 bl6 pre_n vdd precharge
xwd6 dq6 wen bl6 vdd 0 wrdriver
xsen6 bl6 so6 vdd 0 sense
cbl6 bl6 0 15f
xrow5c7 bl7 wl5 vddc5 0 bitcell5t
xpre7 bl7 pre_n vdd precharge
xwd7 dq7 wen bl7 vdd 0 wrdriver
xsen7 bl7 so7 vdd 0 sense
cbl7 bl7 0 15f
xrow5c8 bl8 wl5 vddc5 0 bitcell5t
xpre8 bl8 pre_n vdd precharge
xwd8 dq8 wen bl8 vdd 0 wrdriver
xsen8 bl8 so8 vdd 0 sense
cbl8 bl8 0 15f
xrow5c9 bl9 wl5 vddc5 0 bitcell5t
xpre9 bl9 pre_n vdd precharge
xwd9 dq9 wen bl9 vdd 0 wrdriver
xsen9 bl9 so9 vdd 0 sense
cbl9 bl9 0 15f
xrow5c10 bl10 wl5 vddc5 0 bitcell5t
xpre10 bl10 pre_n vdd precharge
xwd10 dq10 wen bl10 vdd 0 wrdriver
xsen10 bl10 so10 vdd 0 sense
cbl10 bl10 0 15f
xrow5c11 bl11 wl5 vddc5 0 bitcell5t
xpre11 bl11 pre_n vdd precharge
xwd11 dq11 wen bl11 vdd 0 wrdriver
xsen11 bl11 so11 vdd 0 sense
cbl11 bl11 0 15f
xrow5c12 bl12 wl5 vddc5 0 bitcell5t
xpre12 bl12 pre_n vdd precharge
xwd12 dq12 wen bl12 vdd 0 wrdriver
xsen12 bl12 so12 vdd 0 sense
cbl12 bl12 0 15f
xrow5c13 bl13 wl5 vddc5 0 bitcell5t
xpre13 bl13 pre_n vdd precharge
xwd13 dq13 wen bl13 vdd 0 wrdriver
xsen13 bl13 so13 vdd 0 sense
cbl13 bl13 0 15f
xrow5c14 bl14 wl5 vddc5 0 bitcell5t
xpre14 bl14 pre_n vdd precharge
xwd14 dq14 wen bl14 vdd 0 wrdriver
xsen14 bl14 so14 vdd 0 sense
cbl14 bl14 0 15f
xrow5c15 bl15 wl5 vddc5 0 bitcell5t
xpre15 bl15 pre_n vdd precharge
xwd15 dq15 wen bl15 vdd 0 wrdriver
xsen15 bl15 so15 vdd 0 sense
cbl15 bl15 0 15f

* the measured column's latch and pin; LEN stays low in a write, and ctrl carries its line load
xlat0 so0 len dout0 vdd 0 doutlatch
cout0 dout0 0 20f

* row 5 starts at 0
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xrow5c1.q)=0 v(xrow5c1.qb)={vdd}
.ic v(xrow5c2.q)=0 v(xrow5c2.qb)={vdd}
.ic v(xrow5c3.q)=0 v(xrow5c3.qb)={vdd}
.ic v(xrow5c4.q)=0 v(xrow5c4.qb)={vdd}
.ic v(xrow5c5.q)=0 v(xrow5c5.qb)={vdd}
.ic v(xrow5c6.q)=0 v(xrow5c6.qb)={vdd}
.ic v(xrow5c7.q)=0 v(xrow5c7.qb)={vdd}
.ic v(xrow5c8.q)=0 v(xrow5c8.qb)={vdd}
.ic v(xrow5c9.q)=0 v(xrow5c9.qb)={vdd}
.ic v(xrow5c10.q)=0 v(xrow5c10.qb)={vdd}
.ic v(xrow5c11.q)=0 v(xrow5c11.qb)={vdd}
.ic v(xrow5c12.q)=0 v(xrow5c12.qb)={vdd}
.ic v(xrow5c13.q)=0 v(xrow5c13.qb)={vdd}
.ic v(xrow5c14.q)=0 v(xrow5c14.qb)={vdd}
.ic v(xrow5c15.q)=0 v(xrow5c15.qb)={vdd}

* storage node against 90% and 10% of its own VDDC
bq90 q90 0 v='v(xcol.xcell5.q) - 0.9*v(vddc5)'
bq10 q10 0 v='v(xcol.xcell5.q) - 0.1*v(vddc5)'

* bench constants read back in the control section
vkclk kclk 0 {tclk}
vkstart kstart 0 {tstart}
vkvdd kvdd 0 {vdd}
vkvddl kvddl 0 {vddl}

.save v(kclk) v(kstart) v(kvdd) v(kvddl) v(clk) v(wl5) v(q90) v(q10)
.save v(xcol.xcell5.q) v(xcol.xcell5.qb)
.save v(xrow5c1.q) v(xrow5c2.q) v(xrow5c3.q) v(xrow5c4.q) v(xrow5c5.q) v(xrow5c6.q) v(xrow5c7.q) v(xrow5c8.q) v(xrow5c9.q) v(xrow5c10.q) v(xrow5c11.q) v(xrow5c12.q) v(xrow5c13.q) v(xrow5c14.q) v(xrow5c15.q)

* trtol 1 and bypass as in the write bench
.options trtol=1 bypass=1
.tran 20p {tstart + 2*tclk} 0 0.5n

.control
run
meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
meas tran vl find v(kvddl) at=1n
let half = 0.5*vd

* write of 1 in cycle 0, of 0 in cycle 1
let c0 = t0
let c1 = t0 + tc
let c2 = t0 + 2*tc
let c0m = c0 - 0.5n
let c1m = c1 - 0.5n
meas tran tclk1 when v(clk)=$&half rise=1 from=$&c0m to=$&c1
meas tran tclk0 when v(clk)=$&half rise=1 from=$&c1m to=$&c2
meas tran twl1 when v(wl5)=$&half rise=1 from=$&c0 to=$&c1
meas tran twl0 when v(wl5)=$&half rise=1 from=$&c1 to=$&c2

* A cell that never crosses keeps the end of its cycle, and its held value marks the miss.
let tq1 = c1
let tq0 = c2
meas tran tq1 when v(q90)=0 rise=last from=$&c0 to=$&c1
meas tran tq0 when v(q10)=0 fall=last from=$&c1 to=$&c2

* the values held once the wordline is down, in all 16 cells of the row
let e1 = c1 - 0.2n
let e0 = c2 - 0.2n
meas tran qa find v(xcol.xcell5.q) at=$&e1
meas tran qba find v(xcol.xcell5.qb) at=$&e1
meas tran qb find v(xcol.xcell5.q) at=$&e0
meas tran qbb find v(xcol.xcell5.qb) at=$&e0
let held = (qa gt half) * (qba lt half) * (qb lt half) * (qbb gt half)
meas tran r1a find v(xrow5c1.q) at=$&e1
meas tran r1b find v(xrow5c1.q) at=$&e0
let held = held * (r1a gt half) * (r1b lt half)
meas tran r2a find v(xrow5c2.q) at=$&e1
meas tran r2b find v(xrow5c2.q) at=$&e0
let held = held * (r2a gt half) * (r2b lt half)
meas tran r3a find v(xrow5c3.q) at=$&e1
meas tran r3b find v(xrow5c3.q) at=$&e0
let held = held * (r3a gt half) * (r3b lt half)
meas tran r4a find v(xrow5c4.q) at=$&e1
meas tran r4b find v(xrow5c4.q) at=$&e0
let held = held * (r4a gt half) * (r4b lt half)
meas tran r5a find v(xrow5c5.q) at=$&e1
meas tran r5b find v(xrow5c5.q) at=$&e0
let held = held * (r5a gt half) * (r5b lt half)
meas tran r6a find v(xrow5c6.q) at=$&e1
meas tran r6b find v(xrow5c6.q) at=$&e0
let held = held * (r6a gt half) * (r6b lt half)
meas tran r7a find v(xrow5c7.q) at=$&e1
meas tran r7b find v(xrow5c7.q) at=$&e0
let held = held * (r7a gt half) * (r7b lt half)
meas tran r8a find v(xrow5c8.q) at=$&e1
meas tran r8b find v(xrow5c8.q) at=$&e0
let held = held * (r8a gt half) * (r8b lt half)
meas tran r9a find v(xrow5c9.q) at=$&e1
meas tran r9b find v(xrow5c9.q) at=$&e0
let held = held * (r9a gt half) * (r9b lt half)
meas tran r10a find v(xrow5c10.q) at=$&e1
meas tran r10b find v(xrow5c10.q) at=$&e0
let held = held * (r10a gt half) * (r10b lt half)
meas tran r11a find v(xrow5c11.q) at=$&e1
meas tran r11b find v(xrow5c11.q) at=$&e0
let held = held * (r11a gt half) * (r11b lt half)
meas tran r12a find v(xrow5c12.q) at=$&e1
meas tran r12b find v(xrow5c12.q) at=$&e0
let held = held * (r12a gt half) * (r12b lt half)
meas tran r13a find v(xrow5c13.q) at=$&e1
meas tran r13b find v(xrow5c13.q) at=$&e0
let held = held * (r13a gt half) * (r13b lt half)
meas tran r14a find v(xrow5c14.q) at=$&e1
meas tran r14b find v(xrow5c14.q) at=$&e0
let held = held * (r14a gt half) * (r14b lt half)
meas tran r15a find v(xrow5c15.q) at=$&e1
meas tran r15b find v(xrow5c15.q) at=$&e0
let held = held * (r15a gt half) * (r15b lt half)

echo "write1_clk_s = $&tclk1"
echo "write1_wl_s = $&twl1"
echo "write1_q_s = $&tq1"
echo "write0_clk_s = $&tclk0"
echo "write0_wl_s = $&twl0"
echo "write0_q_s = $&tq0"
echo "held = $&held"
echo "vddl_v = $&vl"
.endc
.end
