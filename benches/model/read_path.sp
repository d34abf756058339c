seastore model block: two reads on a read slice driven by sources timed as the sequencer
.include $ROOT/benches/seqout.sp

* Cycle 1 reads row 3 with both phases 5 ns, and cycle 2 reads row 12, high for 4 ns and low for
* 1 ns. The run ends 0.2 ns after cycle 2, so that the CLK edge that ends it is inside the run.
.param tstart=1n
.param thigh1=5n tlow1=5n thigh2=4n tlow2=1n
.param tstop={tstart + thigh1 + tlow1 + thigh2 + tlow2 + 0.2n}

* The supplies are up from the start, and the cells and latches start by .ic: row 3 holds aaaa,
* row 12 holds 5555, and DOUT holds what the first read must change.
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
cdec vdd 0 20p
vlow vddl_s 0 {vddl}
rlow vddl_s vddl 2
cdecl vddl 0 10p
vseqs vdds 0 {vdd}

* The sequencer's outputs, timed as in the row slice: a phase enable follows CLK by tphase, the
* captured address by tflop, and RD_I rises tenable after CLK rises and falls tenable_fall after
* it falls. Each ramp takes td.
.param tphase=0.354n tflop=0.804n tenable=1.504n tenable_fall=0.454n
.param td=100p
.param r1={tstart} f1={tstart + thigh1} r2={tstart + thigh1 + tlow1} f2={tstart + thigh1 + tlow1 + thigh2}
vpre n_pre_i 0 pwl(0 {vdd} {r1 + tphase} {vdd} {r1 + tphase + td} 0 {f1 + tphase} 0 {f1 + tphase + td} {vdd}
+ {r2 + tphase} {vdd} {r2 + tphase + td} 0 {f2 + tphase} 0 {f2 + tphase + td} {vdd})
vwlen n_wlen_i 0 pwl(0 0 {r1 + tphase} 0 {r1 + tphase + td} {vdd} {f1 + tphase} {vdd} {f1 + tphase + td} 0
+ {r2 + tphase} 0 {r2 + tphase + td} {vdd} {f2 + tphase} {vdd} {f2 + tphase + td} 0)
vrd n_rd_i 0 pwl(0 0 {r1 + tenable} 0 {r1 + tenable + td} {vdd} {f1 + tenable_fall} {vdd}
+ {f1 + tenable_fall + td} 0 {r2 + tenable} 0 {r2 + tenable + td} {vdd} {f2 + tenable_fall} {vdd}
+ {f2 + tenable_fall + td} 0)
vwr n_wr_i 0 0
* row 3 (A1 and A0 high) in cycle 1, row 12 (A3 and A2 high) from cycle 2's flops on
vadrlo n_adrlo 0 pwl(0 {vdd} {r2 + tflop} {vdd} {r2 + tflop + td} 0)
vadrhi n_adrhi 0 pwl(0 0 {r2 + tflop} 0 {r2 + tflop + td} {vdd})
* DQ holds aaaa throughout, so a stray write into row 12 shows
vdodd n_dodd 0 {vdd}

* the sequencer's output cells on its own supply
xout n_pre_i n_wlen_i n_wr_i n_rd_i n_adrlo n_adrlo n_adrhi n_adrhi
+ 0 n_dodd 0 n_dodd 0 n_dodd 0 n_dodd 0 n_dodd 0 n_dodd 0 n_dodd 0 n_dodd
+ pre_i wlen_i wr_i rd_i aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vdds 0 seqout

* CLK at the pins, for reference only
vclk clk 0 pwl(0 0 {r1 - td/2} 0 {r1 + td/2} {vdd} {f1 - td/2} {vdd} {f1 + td/2} 0
+ {r2 - td/2} 0 {r2 + td/2} {vdd} {f2 - td/2} {vdd} {f2 + td/2} 0)

* timing lines, replica and row decoder
xctrl pre_i wlen_i wr_i rd_i rso pre_n wlen clp wen len rwlen vsense vdd 0 ctrl
xreplica rwlen pre_n rso vsense vdd 0 replica
xrowdec aq0 aq1 aq2 aq3 wlen clp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ vdd 0 rowdec

* row supply switches and row wells
* Column 0 is extracted, and Magic gives its cell's well the area capacitance, so each row well
* carries the area of the 15 schematic columns' cells (87.9 um2) with the whole strip's edge.
xrowsw0 wsel0 vddc0 vdd vddl 0 rowsw
xrowwell0 vddc0 0 rowwell area=87.9
xrowsw1 wsel1 vddc1 vdd vddl 0 rowsw
xrowwell1 vddc1 0 rowwell area=87.9
xrowsw2 wsel2 vddc2 vdd vddl 0 rowsw
xrowwell2 vddc2 0 rowwell area=87.9
xrowsw3 wsel3 vddc3 vdd vddl 0 rowsw
xrowwell3 vddc3 0 rowwell area=87.9
xrowsw4 wsel4 vddc4 vdd vddl 0 rowsw
xrowwell4 vddc4 0 rowwell area=87.9
xrowsw5 wsel5 vddc5 vdd vddl 0 rowsw
xrowwell5 vddc5 0 rowwell area=87.9
xrowsw6 wsel6 vddc6 vdd vddl 0 rowsw
xrowwell6 vddc6 0 rowwell area=87.9
xrowsw7 wsel7 vddc7 vdd vddl 0 rowsw
xrowwell7 vddc7 0 rowwell area=87.9
xrowsw8 wsel8 vddc8 vdd vddl 0 rowsw
xrowwell8 vddc8 0 rowwell area=87.9
xrowsw9 wsel9 vddc9 vdd vddl 0 rowsw
xrowwell9 vddc9 0 rowwell area=87.9
xrowsw10 wsel10 vddc10 vdd vddl 0 rowsw
xrowwell10 vddc10 0 rowwell area=87.9
xrowsw11 wsel11 vddc11 vdd vddl 0 rowsw
xrowwell11 vddc11 0 rowwell area=87.9
xrowsw12 wsel12 vddc12 vdd vddl 0 rowsw
xrowwell12 vddc12 0 rowwell area=87.9
xrowsw13 wsel13 vddc13 vdd vddl 0 rowsw
xrowwell13 vddc13 0 rowwell area=87.9
xrowsw14 wsel14 vddc14 vdd vddl 0 rowsw
xrowwell14 vddc14 0 rowwell area=87.9
xrowsw15 wsel15 vddc15 vdd vddl 0 rowsw
xrowwell15 vddc15 0 rowwell area=87.9

* Wire of the 15 schematic columns, 15 times the extracted column's on each line that crosses
* the array (WL 0.84 fF, VDDC 1.17 fF beside the well's area capacitance, PRE_N 0.84 fF, WEN
* 2.65 fF, VSENSE 0.88 fF), while each of their D and SO lines carries one column's (2.57 and
* 2.81 fF), as in the read slice
cwl3 wl3 0 12.6f
cvddc3 vddc3 0 17.5f
cwl12 wl12 0 12.6f
cvddc12 vddc12 0 17.5f
cprewire pre_n 0 12.6f
cwenwire wen 0 39.7f
csensewire vsense 0 13.1f

* column 0 holds the cells read, xcol.xcell3 and xcol.xcell12
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq0 so0 vsense vdd 0 column

* the other 15 cells of rows 3 and 12, two on each bitline with its own periphery
* Each bitline carries the extracted column's bitline wire (15.4 fF) and its 14 idle cells'
* access devices as one device of their summed width and drain, gate and source low.
xrow3c1 bl1 wl3 vddc3 0 bitcell5t
xrow12c1 bl1 wl12 vddc12 0 bitcell5t
xpre1 bl1 pre_n vdd precharge
xwd1 dq1 wen bl1 vdd 0 wrdriver
xsen1 bl1 so1 vsense vdd 0 sense
xidle1 bl1 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl1 bl1 0 15.4f
cd1 dq1 0 2.57f
cso1 so1 0 2.81f
xrow3c2 bl2 wl3 vddc3 0 bitcell5t
xrow12c2 bl2 wl12 vddc12 0 bitcell5t
xpre2 bl2 pre_n vdd precharge
xwd2 dq2 wen bl2 vdd 0 wrdriver
xsen2 bl2 so2 vsense vdd 0 sense
xidle2 bl2 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl2 bl2 0 15.4f
cd2 dq2 0 2.57f
cso2 so2 0 2.81f
xrow3c3 bl3 wl3 vddc3 0 bitcell5t
xrow12c3 bl3 wl12 vddc12 0 bitcell5t
xpre3 bl3 pre_n vdd precharge
xwd3 dq3 wen bl3 vdd 0 wrdriver
xsen3 bl3 so3 vsense vdd 0 sense
xidle3 bl3 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl3 bl3 0 15.4f
cd3 dq3 0 2.57f
cso3 so3 0 2.81f
xrow3c4 bl4 wl3 vddc3 0 bitcell5t
xrow12c4 bl4 wl12 vddc12 0 bitcell5t
xpre4 bl4 pre_n vdd precharge
xwd4 dq4 wen bl4 vdd 0 wrdriver
xsen4 bl4 so4 vsense vdd 0 sense
xidle4 bl4 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl4 bl4 0 15.4f
cd4 dq4 0 2.57f
cso4 so4 0 2.81f
xrow3c5 bl5 wl3 vddc3 0 bitcell5t
xrow12c5 bl5 wl12 vddc12 0 bitcell5t
xpre5 bl5 pre_n vdd precharge
xwd5 dq5 wen bl5 vdd 0 wrdriver
xsen5 bl5 so5 vsense vdd 0 sense
xidle5 bl5 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl5 bl5 0 15.4f
cd5 dq5 0 2.57f
cso5 so5 0 2.81f
xrow3c6 bl6 wl3 vddc3 0 bitcell5t
xrow12c6 bl6 wl12 vddc12 0 bitcell5t
xpre6 bl6 pre_n vdd precharge
xwd6 dq6 wen bl6 vdd 0 wrdriver
xsen6 bl6 so6 vsense vdd 0 sense
xidle6 bl6 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl6 bl6 0 15.4f
cd6 dq6 0 2.57f
cso6 so6 0 2.81f
xrow3c7 bl7 wl3 vddc3 0 bitcell5t
xrow12c7 bl7 wl12 vddc12 0 bitcell5t
xpre7 bl7 pre_n vdd precharge
xwd7 dq7 wen bl7 vdd 0 wrdriver
xsen7 bl7 so7 vsense vdd 0 sense
xidle7 bl7 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl7 bl7 0 15.4f
cd7 dq7 0 2.57f
cso7 so7 0 2.81f
xrow3c8 bl8 wl3 vddc3 0 bitcell5t
xrow12c8 bl8 wl12 vddc12 0 bitcell5t
xpre8 bl8 pre_n vdd precharge
xwd8 dq8 wen bl8 vdd 0 wrdriver
xsen8 bl8 so8 vsense vdd 0 sense
xidle8 bl8 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl8 bl8 0 15.4f
cd8 dq8 0 2.57f
cso8 so8 0 2.81f
xrow3c9 bl9 wl3 vddc3 0 bitcell5t
xrow12c9 bl9 wl12 vddc12 0 bitcell5t
xpre9 bl9 pre_n vdd precharge
xwd9 dq9 wen bl9 vdd 0 wrdriver
xsen9 bl9 so9 vsense vdd 0 sense
xidle9 bl9 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl9 bl9 0 15.4f
cd9 dq9 0 2.57f
cso9 so9 0 2.81f
xrow3c10 bl10 wl3 vddc3 0 bitcell5t
xrow12c10 bl10 wl12 vddc12 0 bitcell5t
xpre10 bl10 pre_n vdd precharge
xwd10 dq10 wen bl10 vdd 0 wrdriver
xsen10 bl10 so10 vsense vdd 0 sense
xidle10 bl10 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl10 bl10 0 15.4f
cd10 dq10 0 2.57f
cso10 so10 0 2.81f
xrow3c11 bl11 wl3 vddc3 0 bitcell5t
xrow12c11 bl11 wl12 vddc12 0 bitcell5t
xpre11 bl11 pre_n vdd precharge
xwd11 dq11 wen bl11 vdd 0 wrdriver
xsen11 bl11 so11 vsense vdd 0 sense
xidle11 bl11 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl11 bl11 0 15.4f
cd11 dq11 0 2.57f
cso11 so11 0 2.81f
xrow3c12 bl12 wl3 vddc3 0 bitcell5t
xrow12c12 bl12 wl12 vddc12 0 bitcell5t
xpre12 bl12 pre_n vdd precharge
xwd12 dq12 wen bl12 vdd 0 wrdriver
xsen12 bl12 so12 vsense vdd 0 sense
xidle12 bl12 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl12 bl12 0 15.4f
cd12 dq12 0 2.57f
cso12 so12 0 2.81f
xrow3c13 bl13 wl3 vddc3 0 bitcell5t
xrow12c13 bl13 wl12 vddc12 0 bitcell5t
xpre13 bl13 pre_n vdd precharge
xwd13 dq13 wen bl13 vdd 0 wrdriver
xsen13 bl13 so13 vsense vdd 0 sense
xidle13 bl13 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl13 bl13 0 15.4f
cd13 dq13 0 2.57f
cso13 so13 0 2.81f
xrow3c14 bl14 wl3 vddc3 0 bitcell5t
xrow12c14 bl14 wl12 vddc12 0 bitcell5t
xpre14 bl14 pre_n vdd precharge
xwd14 dq14 wen bl14 vdd 0 wrdriver
xsen14 bl14 so14 vsense vdd 0 sense
xidle14 bl14 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl14 bl14 0 15.4f
cd14 dq14 0 2.57f
cso14 so14 0 2.81f
xrow3c15 bl15 wl3 vddc3 0 bitcell5t
xrow12c15 bl15 wl12 vddc12 0 bitcell5t
xpre15 bl15 pre_n vdd precharge
xwd15 dq15 wen bl15 vdd 0 wrdriver
xsen15 bl15 so15 vsense vdd 0 sense
xidle15 bl15 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.25 ad=4.872 as=3.355 pd=41.72 ps=22.61
cbl15 bl15 0 15.4f
cd15 dq15 0 2.57f
cso15 so15 0 2.81f

* row 3 holds aaaa and row 12 holds 5555, and column 0's other cells hold 0
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd} v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.ic v(xrow3c1.q)={vdd} v(xrow3c1.qb)=0 v(xrow12c1.q)=0 v(xrow12c1.qb)={vdd}
.ic v(xrow3c2.q)=0 v(xrow3c2.qb)={vdd} v(xrow12c2.q)={vdd} v(xrow12c2.qb)=0
.ic v(xrow3c3.q)={vdd} v(xrow3c3.qb)=0 v(xrow12c3.q)=0 v(xrow12c3.qb)={vdd}
.ic v(xrow3c4.q)=0 v(xrow3c4.qb)={vdd} v(xrow12c4.q)={vdd} v(xrow12c4.qb)=0
.ic v(xrow3c5.q)={vdd} v(xrow3c5.qb)=0 v(xrow12c5.q)=0 v(xrow12c5.qb)={vdd}
.ic v(xrow3c6.q)=0 v(xrow3c6.qb)={vdd} v(xrow12c6.q)={vdd} v(xrow12c6.qb)=0
.ic v(xrow3c7.q)={vdd} v(xrow3c7.qb)=0 v(xrow12c7.q)=0 v(xrow12c7.qb)={vdd}
.ic v(xrow3c8.q)=0 v(xrow3c8.qb)={vdd} v(xrow12c8.q)={vdd} v(xrow12c8.qb)=0
.ic v(xrow3c9.q)={vdd} v(xrow3c9.qb)=0 v(xrow12c9.q)=0 v(xrow12c9.qb)={vdd}
.ic v(xrow3c10.q)=0 v(xrow3c10.qb)={vdd} v(xrow12c10.q)={vdd} v(xrow12c10.qb)=0
.ic v(xrow3c11.q)={vdd} v(xrow3c11.qb)=0 v(xrow12c11.q)=0 v(xrow12c11.qb)={vdd}
.ic v(xrow3c12.q)=0 v(xrow3c12.qb)={vdd} v(xrow12c12.q)={vdd} v(xrow12c12.qb)=0
.ic v(xrow3c13.q)={vdd} v(xrow3c13.qb)=0 v(xrow12c13.q)=0 v(xrow12c13.qb)={vdd}
.ic v(xrow3c14.q)=0 v(xrow3c14.qb)={vdd} v(xrow12c14.q)={vdd} v(xrow12c14.qb)=0
.ic v(xrow3c15.q)={vdd} v(xrow3c15.qb)=0 v(xrow12c15.q)=0 v(xrow12c15.qb)={vdd}
* The operating point needs gmin stepping at sf and ff and can settle with LEN and PRE_N part
* way up, which leaves the replica bitline unprecharged for the first read. LEN and PRE_N start
* low and the replica bitline high, as a precharge leaves them.
.ic v(len)=0 v(pre_n)=0 v(xreplica.rbl)={vdd} v(rso)=0
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

* output latches and pins, the LEN load; DOUT starts at 5555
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
.ic v(dout0)={vdd} v(xlat0.m)=0
.ic v(dout1)=0 v(xlat1.m)={vdd}
.ic v(dout2)={vdd} v(xlat2.m)=0
.ic v(dout3)=0 v(xlat3.m)={vdd}
.ic v(dout4)={vdd} v(xlat4.m)=0
.ic v(dout5)=0 v(xlat5.m)={vdd}
.ic v(dout6)={vdd} v(xlat6.m)=0
.ic v(dout7)=0 v(xlat7.m)={vdd}
.ic v(dout8)={vdd} v(xlat8.m)=0
.ic v(dout9)=0 v(xlat9.m)={vdd}
.ic v(dout10)={vdd} v(xlat10.m)=0
.ic v(dout11)=0 v(xlat11.m)={vdd}
.ic v(dout12)={vdd} v(xlat12.m)=0
.ic v(dout13)=0 v(xlat13.m)={vdd}
.ic v(dout14)={vdd} v(xlat14.m)=0
.ic v(dout15)=0 v(xlat15.m)={vdd}

* bench constants read back in the control section
vkvdd kvdd 0 {vdd}
vkstop kstop 0 {tstop}

.save v(kvdd) v(kstop) v(clk) v(len) v(wl3) v(wl12) v(so0)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xcol.xcell3.q) v(xrow3c1.q) v(xrow3c2.q) v(xrow3c3.q) v(xrow3c4.q) v(xrow3c5.q) v(xrow3c6.q) v(xrow3c7.q) v(xrow3c8.q) v(xrow3c9.q) v(xrow3c10.q) v(xrow3c11.q) v(xrow3c12.q) v(xrow3c13.q) v(xrow3c14.q) v(xrow3c15.q)
.save v(xcol.xcell12.q) v(xrow12c1.q) v(xrow12c2.q) v(xrow12c3.q) v(xrow12c4.q) v(xrow12c5.q) v(xrow12c6.q) v(xrow12c7.q) v(xrow12c8.q) v(xrow12c9.q) v(xrow12c10.q) v(xrow12c11.q) v(xrow12c12.q) v(xrow12c13.q) v(xrow12c14.q) v(xrow12c15.q)

* trtol 1 as in the whole-macro read, whose sequencer holds it there
.options trtol=1 bypass=1
.tran 20p {tstop} 0 0.5n

.control
run
meas tran vd find v(kvdd) at=0.5n
meas tran tend find v(kstop) at=0.5n
let half = 0.5*vd

* CLK edges
meas tran r1 when v(clk)=$&half rise=1
meas tran f1 when v(clk)=$&half fall=1
meas tran r2 when v(clk)=$&half rise=2
let e1 = r2 - 0.15n
let e2 = tend - 0.35n

* DOUT just before cycle 2 holds aaaa after the read of row 3
let errors = 0
meas tran d1 find v(dout0) at=$&e1
let errors = errors + (d1 gt half)
meas tran d1 find v(dout1) at=$&e1
let errors = errors + (d1 lt half)
meas tran d1 find v(dout2) at=$&e1
let errors = errors + (d1 gt half)
meas tran d1 find v(dout3) at=$&e1
let errors = errors + (d1 lt half)
meas tran d1 find v(dout4) at=$&e1
let errors = errors + (d1 gt half)
meas tran d1 find v(dout5) at=$&e1
let errors = errors + (d1 lt half)
meas tran d1 find v(dout6) at=$&e1
let errors = errors + (d1 gt half)
meas tran d1 find v(dout7) at=$&e1
let errors = errors + (d1 lt half)
meas tran d1 find v(dout8) at=$&e1
let errors = errors + (d1 gt half)
meas tran d1 find v(dout9) at=$&e1
let errors = errors + (d1 lt half)
meas tran d1 find v(dout10) at=$&e1
let errors = errors + (d1 gt half)
meas tran d1 find v(dout11) at=$&e1
let errors = errors + (d1 lt half)
meas tran d1 find v(dout12) at=$&e1
let errors = errors + (d1 gt half)
meas tran d1 find v(dout13) at=$&e1
let errors = errors + (d1 lt half)
meas tran d1 find v(dout14) at=$&e1
let errors = errors + (d1 gt half)
meas tran d1 find v(dout15) at=$&e1
let errors = errors + (d1 lt half)

* DOUT just before the end holds 5555 after the read of row 12
meas tran d2 find v(dout0) at=$&e2
let errors = errors + (d2 lt half)
meas tran d2 find v(dout1) at=$&e2
let errors = errors + (d2 gt half)
meas tran d2 find v(dout2) at=$&e2
let errors = errors + (d2 lt half)
meas tran d2 find v(dout3) at=$&e2
let errors = errors + (d2 gt half)
meas tran d2 find v(dout4) at=$&e2
let errors = errors + (d2 lt half)
meas tran d2 find v(dout5) at=$&e2
let errors = errors + (d2 gt half)
meas tran d2 find v(dout6) at=$&e2
let errors = errors + (d2 lt half)
meas tran d2 find v(dout7) at=$&e2
let errors = errors + (d2 gt half)
meas tran d2 find v(dout8) at=$&e2
let errors = errors + (d2 lt half)
meas tran d2 find v(dout9) at=$&e2
let errors = errors + (d2 gt half)
meas tran d2 find v(dout10) at=$&e2
let errors = errors + (d2 lt half)
meas tran d2 find v(dout11) at=$&e2
let errors = errors + (d2 gt half)
meas tran d2 find v(dout12) at=$&e2
let errors = errors + (d2 lt half)
meas tran d2 find v(dout13) at=$&e2
let errors = errors + (d2 gt half)
meas tran d2 find v(dout14) at=$&e2
let errors = errors + (d2 lt half)
meas tran d2 find v(dout15) at=$&e2
let errors = errors + (d2 gt half)

* every cell of rows 3 and 12 holds its word at the end
meas tran c3 find v(xcol.xcell3.q) at=$&e2
meas tran c12 find v(xcol.xcell12.q) at=$&e2
let errors = errors + (c3 gt half) + (c12 lt half)
meas tran c3 find v(xrow3c1.q) at=$&e2
meas tran c12 find v(xrow12c1.q) at=$&e2
let errors = errors + (c3 lt half) + (c12 gt half)
meas tran c3 find v(xrow3c2.q) at=$&e2
meas tran c12 find v(xrow12c2.q) at=$&e2
let errors = errors + (c3 gt half) + (c12 lt half)
meas tran c3 find v(xrow3c3.q) at=$&e2
meas tran c12 find v(xrow12c3.q) at=$&e2
let errors = errors + (c3 lt half) + (c12 gt half)
meas tran c3 find v(xrow3c4.q) at=$&e2
meas tran c12 find v(xrow12c4.q) at=$&e2
let errors = errors + (c3 gt half) + (c12 lt half)
meas tran c3 find v(xrow3c5.q) at=$&e2
meas tran c12 find v(xrow12c5.q) at=$&e2
let errors = errors + (c3 lt half) + (c12 gt half)
meas tran c3 find v(xrow3c6.q) at=$&e2
meas tran c12 find v(xrow12c6.q) at=$&e2
let errors = errors + (c3 gt half) + (c12 lt half)
meas tran c3 find v(xrow3c7.q) at=$&e2
meas tran c12 find v(xrow12c7.q) at=$&e2
let errors = errors + (c3 lt half) + (c12 gt half)
meas tran c3 find v(xrow3c8.q) at=$&e2
meas tran c12 find v(xrow12c8.q) at=$&e2
let errors = errors + (c3 gt half) + (c12 lt half)
meas tran c3 find v(xrow3c9.q) at=$&e2
meas tran c12 find v(xrow12c9.q) at=$&e2
let errors = errors + (c3 lt half) + (c12 gt half)
meas tran c3 find v(xrow3c10.q) at=$&e2
meas tran c12 find v(xrow12c10.q) at=$&e2
let errors = errors + (c3 gt half) + (c12 lt half)
meas tran c3 find v(xrow3c11.q) at=$&e2
meas tran c12 find v(xrow12c11.q) at=$&e2
let errors = errors + (c3 lt half) + (c12 gt half)
meas tran c3 find v(xrow3c12.q) at=$&e2
meas tran c12 find v(xrow12c12.q) at=$&e2
let errors = errors + (c3 gt half) + (c12 lt half)
meas tran c3 find v(xrow3c13.q) at=$&e2
meas tran c12 find v(xrow12c13.q) at=$&e2
let errors = errors + (c3 lt half) + (c12 gt half)
meas tran c3 find v(xrow3c14.q) at=$&e2
meas tran c12 find v(xrow12c14.q) at=$&e2
let errors = errors + (c3 gt half) + (c12 lt half)
meas tran c3 find v(xrow3c15.q) at=$&e2
meas tran c12 find v(xrow12c15.q) at=$&e2
let errors = errors + (c3 lt half) + (c12 gt half)
echo "errors = $&errors"

* access terms: the read of row 3 reads 0 on column 0, its SO rising and DOUT falling, and the
* read of row 12 reads 1, SO staying low and DOUT rising
meas tran wl0t when v(wl3)=$&half rise=1 from=$&r1 to=$&r2
meas tran len0 when v(len)=$&half rise=1 from=$&r1 to=$&r2
meas tran so0t when v(so0)=$&half rise=1 from=$&r1 to=$&r2
meas tran dout0t when v(dout0)=$&half fall=1 from=$&r1 to=$&r2
meas tran wl1t when v(wl12)=$&half rise=1 from=$&r2 to=$&tend
meas tran len1 when v(len)=$&half rise=1 from=$&r2 to=$&tend
meas tran dout1t when v(dout0)=$&half rise=1 from=$&r2 to=$&tend
meas tran so1v find v(so0) at=$&e2
echo "read0_clk_s = $&r1"
echo "read0_wl_s = $&wl0t"
echo "read0_len_s = $&len0"
echo "read0_so_s = $&so0t"
echo "read0_dout_s = $&dout0t"
echo "read1_clk_s = $&r2"
echo "read1_wl_s = $&wl1t"
echo "read1_len_s = $&len1"
echo "read1_so_v = $&so1v"
echo "read1_dout_s = $&dout1t"
echo "vdd_v = $&vd"
.endc
.end
