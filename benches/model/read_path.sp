seastore model block: CLK to LEN, CLK to the read wordline and WL to SO on a read slice
.include $ROOT/benches/seqio.sp

.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n

* The supplies are up from the start and rows 3 and 12 hold 0 and 1 by .ic, so the run
* starts with the reads, in the order of the whole-macro read.
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
cdec vdd 0 20p
vlow vddl_s 0 {vddl}
rlow vddl_s vddl 2
cdecl vddl 0 10p
vseqs vdds 0 {vdd}

* clock, starting low
vclk clk_s 0 pulse(0 {vdd} {tstart - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_s clk 200
cclk clk 0 10f

* cycles: read row 3, row 12, row 3
* A1 and A0 are high for row 3, A3 and A2 for row 12.
vadrlo adrlo_s 0 pulse({vdd} 0 {tstart + tskew} {tedge} {tedge} {tclk - tedge} {2*tclk})
vadrhi adrhi_s 0 pulse(0 {vdd} {tstart + tskew} {tedge} {tedge} {tclk - tedge} {2*tclk})
radr0 adrlo_s a0 5k
radr1 adrlo_s a1 5k
radr2 adrhi_s a2 5k
radr3 adrhi_s a3 5k
cadr0 a0 0 10f
cadr1 a1 0 10f
cadr2 a2 0 10f
cadr3 a3 0 10f
* reads only, and DIN stays low
vwe we 0 0
vdin din 0 0

* sequencer
xseq clk we a0 a1 a2 a3
+ din din din din din din din din din din din din din din din din
+ pre_i wlen_i wr_i rd_i aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ vdds 0 seqio

* timing lines and row decoder
xctrl pre_i wlen_i wr_i rd_i pre_n wlen clp wen len vdd 0 ctrl
xrowdec aq0 aq1 aq2 aq3 wlen clp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ vdd 0 rowdec

* row supply switches and row wells
xrowsw0 wsel0 vddc0 vdd vddl 0 rowsw
xrowwell0 vddc0 0 rowwell
xrowsw1 wsel1 vddc1 vdd vddl 0 rowsw
xrowwell1 vddc1 0 rowwell
xrowsw2 wsel2 vddc2 vdd vddl 0 rowsw
xrowwell2 vddc2 0 rowwell
xrowsw3 wsel3 vddc3 vdd vddl 0 rowsw
xrowwell3 vddc3 0 rowwell
xrowsw4 wsel4 vddc4 vdd vddl 0 rowsw
xrowwell4 vddc4 0 rowwell
xrowsw5 wsel5 vddc5 vdd vddl 0 rowsw
xrowwell5 vddc5 0 rowwell
xrowsw6 wsel6 vddc6 vdd vddl 0 rowsw
xrowwell6 vddc6 0 rowwell
xrowsw7 wsel7 vddc7 vdd vddl 0 rowsw
xrowwell7 vddc7 0 rowwell
xrowsw8 wsel8 vddc8 vdd vddl 0 rowsw
xrowwell8 vddc8 0 rowwell
xrowsw9 wsel9 vddc9 vdd vddl 0 rowsw
xrowwell9 vddc9 0 rowwell
xrowsw10 wsel10 vddc10 vdd vddl 0 rowsw
xrowwell10 vddc10 0 rowwell
xrowsw11 wsel11 vddc11 vdd vddl 0 rowsw
xrowwell11 vddc11 0 rowwell
xrowsw12 wsel12 vddc12 vdd vddl 0 rowsw
xrowwell12 vddc12 0 rowwell
xrowsw13 wsel13 vddc13 vdd vddl 0 rowsw
xrowwell13 vddc13 0 rowwell
xrowsw14 wsel14 vddc14 vdd vddl 0 rowsw
xrowwell14 vddc14 0 rowwell
xrowsw15 wsel15 vddc15 vdd vddl 0 rowsw
xrowwell15 vddc15 0 rowwell

* column 0 holds the cells read, xcol.xcell3 and xcol.xcell12
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq0 so0 vdd 0 column

* the other 15 cells of rows 3 and 12, two on each bitline with its own periphery
* 14 idle cells' junctions and 60 um of wire on each of these bitlines
xrow3c1 bl1 wl3 vddc3 0 bitcell5t
xrow12c1 bl1 wl12 vddc12 0 bitcell5t
xpre1 bl1 pre_n vdd precharge
xwd1 dq1 wen bl1 vdd 0 wrdriver
xsen1 bl1 so1 vdd 0 sense
cbl1 bl1 0 15f
xrow3c2 bl2 wl3 vddc3 0 bitcell5t
xrow12c2 bl2 wl12 vddc12 0 bitcell5t
xpre2 bl2 pre_n vdd precharge
xwd2 dq2 wen bl2 vdd 0 wrdriver
xsen2 bl2 so2 vdd 0 sense
cbl2 bl2 0 15f
xrow3c3 bl3 wl3 vddc3 0 bitcell5t
xrow12c3 bl3 wl12 vddc12 0 bitcell5t
xpre3 bl3 pre_n vdd precharge
xwd3 dq3 wen bl3 vdd 0 wrdriver
xsen3 bl3 so3 vdd 0 sense
cbl3 bl3 0 15f
xrow3c4 bl4 wl3 vddc3 0 bitcell5t
xrow12c4 bl4 wl12 vddc12 0 bitcell5t
xpre4 bl4 pre_n vdd precharge
xwd4 dq4 wen bl4 vdd 0 wrdriver
xsen4 bl4 so4 vdd 0 sense
cbl4 bl4 0 15f
xrow3c5 bl5 wl3 vddc3 0 bitcell5t
xrow12c5 bl5 wl12 vddc12 0 bitcell5t
xpre5 bl5 pre_n vdd precharge
xwd5 dq5 wen bl5 vdd 0 wrdriver
xsen5 bl5 so5 vdd 0 sense
cbl5 bl5 0 15f
xrow3c6 bl6 wl3 vddc3 0 bitcell5t
xrow12c6 bl6 wl12 vddc12 0 bitcell5t
xpre6 bl6 pre_n vdd precharge
xwd6 dq6 wen bl6 vdd 0 wrdriver
xsen6 bl6 so6 vdd 0 sense
cbl6 bl6 0 15f
xrow3c7 bl7 wl3 vddc3 0 bitcell5t
xrow12c7 bl7 wl12 vddc12 0 bitcell5t
xpre7 bl7 pre_n vdd precharge
xwd7 dq7 wen bl7 vdd 0 wrdriver
xsen7 bl7 so7 vdd 0 sense
cbl7 bl7 0 15f
xrow3c8 bl8 wl3 vddc3 0 bitcell5t
xrow12c8 bl8 wl12 vddc12 0 bitcell5t
xpre8 bl8 pre_n vdd precharge
xwd8 dq8 wen bl8 vdd 0 wrdriver
xsen8 bl8 so8 vdd 0 sense
cbl8 bl8 0 15f
xrow3c9 bl9 wl3 vddc3 0 bitcell5t
xrow12c9 bl9 wl12 vddc12 0 bitcell5t
xpre9 bl9 pre_n vdd precharge
xwd9 dq9 wen bl9 vdd 0 wrdriver
xsen9 bl9 so9 vdd 0 sense
cbl9 bl9 0 15f
xrow3c10 bl10 wl3 vddc3 0 bitcell5t
xrow12c10 bl10 wl12 vddc12 0 bitcell5t
xpre10 bl10 pre_n vdd precharge
xwd10 dq10 wen bl10 vdd 0 wrdriver
xsen10 bl10 so10 vdd 0 sense
cbl10 bl10 0 15f
xrow3c11 bl11 wl3 vddc3 0 bitcell5t
xrow12c11 bl11 wl12 vddc12 0 bitcell5t
xpre11 bl11 pre_n vdd precharge
xwd11 dq11 wen bl11 vdd 0 wrdriver
xsen11 bl11 so11 vdd 0 sense
cbl11 bl11 0 15f
xrow3c12 bl12 wl3 vddc3 0 bitcell5t
xrow12c12 bl12 wl12 vddc12 0 bitcell5t
xpre12 bl12 pre_n vdd precharge
xwd12 dq12 wen bl12 vdd 0 wrdriver
xsen12 bl12 so12 vdd 0 sense
cbl12 bl12 0 15f
xrow3c13 bl13 wl3 vddc3 0 bitcell5t
xrow12c13 bl13 wl12 vddc12 0 bitcell5t
xpre13 bl13 pre_n vdd precharge
xwd13 dq13 wen bl13 vdd 0 wrdriver
xsen13 bl13 so13 vdd 0 sense
cbl13 bl13 0 15f
xrow3c14 bl14 wl3 vddc3 0 bitcell5t
xrow12c14 bl14 wl12 vddc12 0 bitcell5t
xpre14 bl14 pre_n vdd precharge
xwd14 dq14 wen bl14 vdd 0 wrdriver
xsen14 bl14 so14 vdd 0 sense
cbl14 bl14 0 15f
xrow3c15 bl15 wl3 vddc3 0 bitcell5t
xrow12c15 bl15 wl12 vddc12 0 bitcell5t
xpre15 bl15 pre_n vdd precharge
xwd15 dq15 wen bl15 vdd 0 wrdriver
xsen15 bl15 so15 vdd 0 sense
cbl15 bl15 0 15f

* row 3 holds 0 and row 12 holds 1
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd} v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.ic v(xrow3c1.q)=0 v(xrow3c1.qb)={vdd} v(xrow12c1.q)={vdd} v(xrow12c1.qb)=0
.ic v(xrow3c2.q)=0 v(xrow3c2.qb)={vdd} v(xrow12c2.q)={vdd} v(xrow12c2.qb)=0
.ic v(xrow3c3.q)=0 v(xrow3c3.qb)={vdd} v(xrow12c3.q)={vdd} v(xrow12c3.qb)=0
.ic v(xrow3c4.q)=0 v(xrow3c4.qb)={vdd} v(xrow12c4.q)={vdd} v(xrow12c4.qb)=0
.ic v(xrow3c5.q)=0 v(xrow3c5.qb)={vdd} v(xrow12c5.q)={vdd} v(xrow12c5.qb)=0
.ic v(xrow3c6.q)=0 v(xrow3c6.qb)={vdd} v(xrow12c6.q)={vdd} v(xrow12c6.qb)=0
.ic v(xrow3c7.q)=0 v(xrow3c7.qb)={vdd} v(xrow12c7.q)={vdd} v(xrow12c7.qb)=0
.ic v(xrow3c8.q)=0 v(xrow3c8.qb)={vdd} v(xrow12c8.q)={vdd} v(xrow12c8.qb)=0
.ic v(xrow3c9.q)=0 v(xrow3c9.qb)={vdd} v(xrow12c9.q)={vdd} v(xrow12c9.qb)=0
.ic v(xrow3c10.q)=0 v(xrow3c10.qb)={vdd} v(xrow12c10.q)={vdd} v(xrow12c10.qb)=0
.ic v(xrow3c11.q)=0 v(xrow3c11.qb)={vdd} v(xrow12c11.q)={vdd} v(xrow12c11.qb)=0
.ic v(xrow3c12.q)=0 v(xrow3c12.qb)={vdd} v(xrow12c12.q)={vdd} v(xrow12c12.qb)=0
.ic v(xrow3c13.q)=0 v(xrow3c13.qb)={vdd} v(xrow12c13.q)={vdd} v(xrow12c13.qb)=0
.ic v(xrow3c14.q)=0 v(xrow3c14.qb)={vdd} v(xrow12c14.q)={vdd} v(xrow12c14.qb)=0
.ic v(xrow3c15.q)=0 v(xrow3c15.qb)={vdd} v(xrow12c15.q)={vdd} v(xrow12c15.qb)=0

* output latches and pins, the LEN load
xlat0 so0 len dout0 vdd 0 doutlatch
cout0 dout0 0 20f
xlat1 so1 len dout1 vdd 0 doutlatch
cout1 dout1 0 20f
xlat2 so2 len dout2 vdd 0 doutlatch
cout2 dout2 0 20f
xlat3 so3 len dout3 vdd 0 doutlatch
cout3 dout3 0 20f
xlat4 so4 len dout4 vdd 0 doutlatch
cout4 dout4 0 20f
xlat5 so5 len dout5 vdd 0 doutlatch
cout5 dout5 0 20f
xlat6 so6 len dout6 vdd 0 doutlatch
cout6 dout6 0 20f
xlat7 so7 len dout7 vdd 0 doutlatch
cout7 dout7 0 20f
xlat8 so8 len dout8 vdd 0 doutlatch
cout8 dout8 0 20f
xlat9 so9 len dout9 vdd 0 doutlatch
cout9 dout9 0 20f
xlat10 so10 len dout10 vdd 0 doutlatch
cout10 dout10 0 20f
xlat11 so11 len dout11 vdd 0 doutlatch
cout11 dout11 0 20f
xlat12 so12 len dout12 vdd 0 doutlatch
cout12 dout12 0 20f
xlat13 so13 len dout13 vdd 0 doutlatch
cout13 dout13 0 20f
xlat14 so14 len dout14 vdd 0 doutlatch
cout14 dout14 0 20f
xlat15 so15 len dout15 vdd 0 doutlatch
cout15 dout15 0 20f

* bench constants read back in the control section
vkclk kclk 0 {tclk}
vkstart kstart 0 {tstart}
vkvdd kvdd 0 {vdd}

.save v(kclk) v(kstart) v(kvdd) v(clk) v(len) v(wl3) v(wl12) v(so0)

* The sequencer's XSPICE devices hold trtol at 1, as in the whole-macro read.
.tran 50p {tstart + 3*tclk} 0 0.5n

.control
run
meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
let half = 0.5*vd

* cycle 1 reads 1 from row 12 after a read of 0, cycle 2 reads 0 from row 3 after it
let c1 = t0 + tc
let c2 = t0 + 2*tc
let c3 = t0 + 3*tc
let c1m = c1 - 0.5n
let c2m = c2 - 0.5n
meas tran tclk1 when v(clk)=$&half rise=1 from=$&c1m to=$&c2
meas tran tclk0 when v(clk)=$&half rise=1 from=$&c2m to=$&c3
meas tran twl1 when v(wl12)=$&half rise=1 from=$&tclk1 to=$&c2
meas tran twl0 when v(wl3)=$&half rise=1 from=$&tclk0 to=$&c3
meas tran tlen1 when v(len)=$&half rise=1 from=$&tclk1 to=$&c2
meas tran tlen0 when v(len)=$&half rise=1 from=$&tclk0 to=$&c3
meas tran tso0 when v(so0)=$&half rise=1 from=$&tclk0 to=$&c3

* the read of 1 must leave the sense output low
let e1 = c2 - 0.15n
meas tran tso1 find v(so0) at=$&e1

echo "read1_clk_s = $&tclk1"
echo "read1_wl_s = $&twl1"
echo "read1_len_s = $&tlen1"
echo "read1_so_v = $&tso1"
echo "read0_clk_s = $&tclk0"
echo "read0_wl_s = $&twl0"
echo "read0_len_s = $&tlen0"
echo "read0_so_s = $&tso0"
echo "vdd_v = $&vd"
.endc
.end
