seastore write: row slice writing 1 then 0 into its 16 cells with the row's supply collapsed

.param tclk=10n
.param tstart=5n
.param thigh={tclk/2}
* the write of 1 in cycle 1, after a cycle writing 0
.param twrite1={tstart + tclk}
.param supply_start=0

.include $ROOT/benches/row_slice.sp

* bench constants read back in the control section
vkclk kclk 0 {tclk}
vkstart kstart 0 {tstart}
vkvdd kvdd 0 {vdd}
vkvddl kvddl 0 {vddl}

.save v(kclk) v(kstart) v(kvdd) v(kvddl) v(wl5) v(vddc5) v(clp)
.save v(xcol.xcell5.q) v(xcol.xcell5.qb)
.save v(xrow5c1.q) v(xrow5c1.qb) v(xrow5c2.q) v(xrow5c2.qb) v(xrow5c3.q) v(xrow5c3.qb) v(xrow5c4.q) v(xrow5c4.qb) v(xrow5c5.q) v(xrow5c5.qb) v(xrow5c6.q) v(xrow5c6.qb) v(xrow5c7.q) v(xrow5c7.qb) v(xrow5c8.q) v(xrow5c8.qb) v(xrow5c9.q) v(xrow5c9.qb) v(xrow5c10.q) v(xrow5c10.qb) v(xrow5c11.q) v(xrow5c11.qb) v(xrow5c12.q) v(xrow5c12.qb) v(xrow5c13.q) v(xrow5c13.qb) v(xrow5c14.q) v(xrow5c14.qb) v(xrow5c15.q) v(xrow5c15.qb)

* Without the sequencer's XSPICE devices ngspice would take its default trtol of 7, whose steps
* are too coarse for a flip of 80 ps at tt; trtol=1 keeps the steps that the sequencer forced.
.options trtol=1 bypass=1
.tran 20p {tstart + 3*tclk} 0 0.5n

.control
run
.include $ROOT/benches/measure/write.sp
.include $ROOT/benches/measure/write_phase.sp
.endc
.end
