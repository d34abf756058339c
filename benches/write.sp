seastore write: row slice writing 1 then 0 into its 16 cells with the row's supply collapsed

.param tclk=10n
.param tstart=5n
.param thigh={tclk/2}
* The supplies are up from the start, row 5 is addressed and every cell of column 0 and row 5
* holds 0 by .ic, as a cycle writing 0 would leave them, so the write of 1 comes first.
.param twrite1={tstart}
.param supply_start=1
.param address_start=1

.include $ROOT/benches/row_slice.sp

* CLK at the pins, for reference only
vclk clk 0 pulse(0 {vdd} {tstart - td/2} {td} {td} {thigh - td} {tclk})

* supplies, row supplies and bitlines as a settled supply leaves them
.ic v(vdd)={vdd} v(vddl)={vddl} v(vdds)={vdd}
.ic v(vddc0)={vdd} v(vddc1)={vdd} v(vddc2)={vdd} v(vddc3)={vdd} v(vddc4)={vdd} v(vddc5)={vdd} v(vddc6)={vdd} v(vddc7)={vdd}
.ic v(vddc8)={vdd} v(vddc9)={vdd} v(vddc10)={vdd} v(vddc11)={vdd} v(vddc12)={vdd} v(vddc13)={vdd} v(vddc14)={vdd} v(vddc15)={vdd}
.ic v(xcol.bl)={vdd} v(bl1)={vdd} v(bl2)={vdd} v(bl3)={vdd} v(bl4)={vdd} v(bl5)={vdd} v(bl6)={vdd} v(bl7)={vdd} v(bl8)={vdd} v(bl9)={vdd} v(bl10)={vdd} v(bl11)={vdd} v(bl12)={vdd} v(bl13)={vdd} v(bl14)={vdd} v(bl15)={vdd}

* the sequencer's outputs as CLK low leaves them, with row 5 addressed
.ic v(pre_i)={vdd} v(wlen_i)=0 v(wr_i)=0 v(rd_i)=0 v(aq0)={vdd} v(aq1)=0 v(aq2)={vdd} v(aq3)=0
.ic v(dq0)=0 v(dq1)=0 v(dq2)=0 v(dq3)=0 v(dq4)=0 v(dq5)=0 v(dq6)=0 v(dq7)=0
.ic v(dq8)=0 v(dq9)=0 v(dq10)=0 v(dq11)=0 v(dq12)=0 v(dq13)=0 v(dq14)=0 v(dq15)=0

* column 0 and row 5 at 0, and the latch holding a 0
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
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
.ic v(dout0)=0 v(xlat0.m)={vdd}

* bench constants read back in the control section
vkclk kclk 0 {tclk}
vkstart kstart 0 {tstart}
vkvdd kvdd 0 {vdd}
vkvddl kvddl 0 {vddl}

.save v(kclk) v(kstart) v(kvdd) v(kvddl) v(clk) v(wr_i) v(clp) v(wl5) v(vddc5) v(pre_n)
.save v(xcol.bl) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15)
.save v(xcol.xcell5.q) v(xcol.xcell5.qb)
.save v(xrow5c1.q) v(xrow5c1.qb) v(xrow5c2.q) v(xrow5c2.qb) v(xrow5c3.q) v(xrow5c3.qb) v(xrow5c4.q) v(xrow5c4.qb) v(xrow5c5.q) v(xrow5c5.qb) v(xrow5c6.q) v(xrow5c6.qb) v(xrow5c7.q) v(xrow5c7.qb) v(xrow5c8.q) v(xrow5c8.qb) v(xrow5c9.q) v(xrow5c9.qb) v(xrow5c10.q) v(xrow5c10.qb) v(xrow5c11.q) v(xrow5c11.qb) v(xrow5c12.q) v(xrow5c12.qb) v(xrow5c13.q) v(xrow5c13.qb) v(xrow5c14.q) v(xrow5c14.qb) v(xrow5c15.q) v(xrow5c15.qb)

* Without the sequencer's XSPICE devices ngspice would take its default trtol of 7, whose steps
* are too coarse for a flip of 80 ps at tt; trtol=1 keeps the steps that the sequencer forced.
* Bypass stays off. With it the operating point at ff, with the supplies up, fails its gmin
* stepping in most samples and settles with every gate near mid-supply.
.options trtol=1 bypass=1
* The run starts from the states set above with no operating point (uic). With the supplies up,
* the operating point took 17 to 32 s at ff, and with bypass it settled on a false state.
.tran 20p {tstart + 2*tclk} 0 0.5n uic

.control
run
.include $ROOT/benches/measure/write.sp
.include $ROOT/benches/measure/write_phase.sp
.endc
.end
