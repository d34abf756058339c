* Row 5's slice for the write benches; the deck sets tclk, tstart, thigh, twrite1, supply_start
* and address_start
.include $ROOT/benches/seqout.sp

* supplies, each through its own source impedance
vsup vdd_s 0 pwl(0 {supply_start*vdd} 2n {vdd})
rsup vdd_s vdd 0.5
cdec vdd 0 20p
vlow vddl_s 0 pwl(0 {supply_start*vddl} 2n {vddl})
rlow vddl_s vddl 2
cdecl vddl 0 10p
vseqs vdds 0 pwl(0 {supply_start*vdd} 2n {vdd})

* The sequencer's outputs, timed as seqio times them: a phase enable follows CLK by tphase, a
* captured address or data bit by tflop, and WR_I rises tenable after CLK rises and falls
* tenable_fall after CLK falls. Each delay counts the input bridge and library step (24 ps) on
* top of seqio's output delay. The row slice needs only these edges, so the sequencer's logic
* and its XSPICE bridges are left out.
.param tphase=0.354n tflop=0.804n tenable=1.504n tenable_fall=0.454n
* seqio's output bridges ramp in 100 ps
.param td=100p

* every cycle writes: PRE_I is CLK inverted, WLEN_I is CLK, WR_I is CLK with a later rise
vpre n_pre_i 0 pulse({vdd} 0 {tstart + tphase} {td} {td} {thigh - td} {tclk})
vwlen n_wlen_i 0 pulse(0 {vdd} {tstart + tphase} {td} {td} {thigh - td} {tclk})
vwr n_wr_i 0 pulse(0 {vdd} {tstart + tenable} {td} {td} {thigh + tenable_fall - tenable - td} {tclk})
vrd n_rd_i 0 0
* row 5 (A2 and A0 high) from the first edge on, or from the start when address_start is 1;
* data 1 in the cycle from twrite1, then 0
vadr n_adr 0 pwl(0 {address_start*vdd} {tstart + tflop} {address_start*vdd} {tstart + tflop + td} {vdd})
vdata n_data 0 pwl(0 0 {twrite1 + tflop} 0 {twrite1 + tflop + td} {vdd}
+ {twrite1 + tclk + tflop} {vdd} {twrite1 + tclk + tflop + td} 0)

* the sequencer's output cells on its own supply
xout n_pre_i n_wlen_i n_wr_i n_rd_i n_adr 0 n_adr 0
+ n_data n_data n_data n_data n_data n_data n_data n_data n_data n_data n_data n_data n_data
+ n_data n_data n_data pre_i wlen_i wr_i rd_i aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vdds 0 seqout

* timing lines, latch timing and row decoder
xctrl pre_i wlen_i wr_i rd_i rso pre_n wlen clp wen len rwlen vsense vdd 0 ctrl
xreplica rwlen pre_n rso vsense vdd 0 replica
xrowdec aq0 aq1 aq2 aq3 wlen clp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ vdd 0 rowdec

* row supply switches and row wells
* Column 0 is extracted, and Magic gives its cell's well the area capacitance, so each row well
* carries the area of the 15 schematic columns' cells (83.4 um2) with the whole strip's edge.
xrowsw0 wsel0 vddc0 vdd vddl 0 rowsw
xrowwell0 vddc0 0 rowwell area=83.4
xrowsw1 wsel1 vddc1 vdd vddl 0 rowsw
xrowwell1 vddc1 0 rowwell area=83.4
xrowsw2 wsel2 vddc2 vdd vddl 0 rowsw
xrowwell2 vddc2 0 rowwell area=83.4
xrowsw3 wsel3 vddc3 vdd vddl 0 rowsw
xrowwell3 vddc3 0 rowwell area=83.4
xrowsw4 wsel4 vddc4 vdd vddl 0 rowsw
xrowwell4 vddc4 0 rowwell area=83.4
xrowsw5 wsel5 vddc5 vdd vddl 0 rowsw
xrowwell5 vddc5 0 rowwell area=83.4
xrowsw6 wsel6 vddc6 vdd vddl 0 rowsw
xrowwell6 vddc6 0 rowwell area=83.4
xrowsw7 wsel7 vddc7 vdd vddl 0 rowsw
xrowwell7 vddc7 0 rowwell area=83.4
xrowsw8 wsel8 vddc8 vdd vddl 0 rowsw
xrowwell8 vddc8 0 rowwell area=83.4
xrowsw9 wsel9 vddc9 vdd vddl 0 rowsw
xrowwell9 vddc9 0 rowwell area=83.4
xrowsw10 wsel10 vddc10 vdd vddl 0 rowsw
xrowwell10 vddc10 0 rowwell area=83.4
xrowsw11 wsel11 vddc11 vdd vddl 0 rowsw
xrowwell11 vddc11 0 rowwell area=83.4
xrowsw12 wsel12 vddc12 vdd vddl 0 rowsw
xrowwell12 vddc12 0 rowwell area=83.4
xrowsw13 wsel13 vddc13 vdd vddl 0 rowsw
xrowwell13 vddc13 0 rowwell area=83.4
xrowsw14 wsel14 vddc14 vdd vddl 0 rowsw
xrowwell14 vddc14 0 rowwell area=83.4
xrowsw15 wsel15 vddc15 vdd vddl 0 rowsw
xrowwell15 vddc15 0 rowwell area=83.4

* Wire of the 15 schematic columns, 15 times the extracted column's on each line that crosses
* the array (WL 0.79 fF, VDDC 1.10 fF beside the well's area capacitance, PRE_N 0.82 fF, WEN
* 2.70 fF, VSENSE 0.84 fF), while each of their D lines carries one column's (2.71 fF)
cwl5 wl5 0 11.9f
cvddc5 vddc5 0 16.4f
cprewire pre_n 0 12.4f
cwenwire wen 0 40.6f
csensewire vsense 0 12.6f

* column 0 holds the measured cell, xcol.xcell5
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq0 so0 vsense vdd 0 column

* the other 15 cells of row 5, each on a bitline with its own periphery
* Each bitline carries the extracted column's bitline wire (14.0 fF) and its 15 idle cells'
* access devices as one device of their summed width and drain, gate and source low.
xrow5c1 bl1 wl5 vddc5 0 bitcell5t
xpre1 bl1 pre_n vdd precharge
xwd1 dq1 wen bl1 vdd 0 wrdriver
xsen1 bl1 so1 vsense vdd 0 sense
xidle1 bl1 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl1 bl1 0 14.0f
cd1 dq1 0 2.71f
xrow5c2 bl2 wl5 vddc5 0 bitcell5t
xpre2 bl2 pre_n vdd precharge
xwd2 dq2 wen bl2 vdd 0 wrdriver
xsen2 bl2 so2 vsense vdd 0 sense
xidle2 bl2 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl2 bl2 0 14.0f
cd2 dq2 0 2.71f
xrow5c3 bl3 wl5 vddc5 0 bitcell5t
xpre3 bl3 pre_n vdd precharge
xwd3 dq3 wen bl3 vdd 0 wrdriver
xsen3 bl3 so3 vsense vdd 0 sense
xidle3 bl3 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl3 bl3 0 14.0f
cd3 dq3 0 2.71f
xrow5c4 bl4 wl5 vddc5 0 bitcell5t
xpre4 bl4 pre_n vdd precharge
xwd4 dq4 wen bl4 vdd 0 wrdriver
xsen4 bl4 so4 vsense vdd 0 sense
xidle4 bl4 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl4 bl4 0 14.0f
cd4 dq4 0 2.71f
xrow5c5 bl5 wl5 vddc5 0 bitcell5t
xpre5 bl5 pre_n vdd precharge
xwd5 dq5 wen bl5 vdd 0 wrdriver
xsen5 bl5 so5 vsense vdd 0 sense
xidle5 bl5 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl5 bl5 0 14.0f
cd5 dq5 0 2.71f
xrow5c6 bl6 wl5 vddc5 0 bitcell5t
xpre6 bl6 pre_n vdd precharge
xwd6 dq6 wen bl6 vdd 0 wrdriver
xsen6 bl6 so6 vsense vdd 0 sense
xidle6 bl6 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl6 bl6 0 14.0f
cd6 dq6 0 2.71f
xrow5c7 bl7 wl5 vddc5 0 bitcell5t
xpre7 bl7 pre_n vdd precharge
xwd7 dq7 wen bl7 vdd 0 wrdriver
xsen7 bl7 so7 vsense vdd 0 sense
xidle7 bl7 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl7 bl7 0 14.0f
cd7 dq7 0 2.71f
xrow5c8 bl8 wl5 vddc5 0 bitcell5t
xpre8 bl8 pre_n vdd precharge
xwd8 dq8 wen bl8 vdd 0 wrdriver
xsen8 bl8 so8 vsense vdd 0 sense
xidle8 bl8 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl8 bl8 0 14.0f
cd8 dq8 0 2.71f
xrow5c9 bl9 wl5 vddc5 0 bitcell5t
xpre9 bl9 pre_n vdd precharge
xwd9 dq9 wen bl9 vdd 0 wrdriver
xsen9 bl9 so9 vsense vdd 0 sense
xidle9 bl9 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl9 bl9 0 14.0f
cd9 dq9 0 2.71f
xrow5c10 bl10 wl5 vddc5 0 bitcell5t
xpre10 bl10 pre_n vdd precharge
xwd10 dq10 wen bl10 vdd 0 wrdriver
xsen10 bl10 so10 vsense vdd 0 sense
xidle10 bl10 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl10 bl10 0 14.0f
cd10 dq10 0 2.71f
xrow5c11 bl11 wl5 vddc5 0 bitcell5t
xpre11 bl11 pre_n vdd precharge
xwd11 dq11 wen bl11 vdd 0 wrdriver
xsen11 bl11 so11 vsense vdd 0 sense
xidle11 bl11 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl11 bl11 0 14.0f
cd11 dq11 0 2.71f
xrow5c12 bl12 wl5 vddc5 0 bitcell5t
xpre12 bl12 pre_n vdd precharge
xwd12 dq12 wen bl12 vdd 0 wrdriver
xsen12 bl12 so12 vsense vdd 0 sense
xidle12 bl12 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl12 bl12 0 14.0f
cd12 dq12 0 2.71f
xrow5c13 bl13 wl5 vddc5 0 bitcell5t
xpre13 bl13 pre_n vdd precharge
xwd13 dq13 wen bl13 vdd 0 wrdriver
xsen13 bl13 so13 vsense vdd 0 sense
xidle13 bl13 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl13 bl13 0 14.0f
cd13 dq13 0 2.71f
xrow5c14 bl14 wl5 vddc5 0 bitcell5t
xpre14 bl14 pre_n vdd precharge
xwd14 dq14 wen bl14 vdd 0 wrdriver
xsen14 bl14 so14 vsense vdd 0 sense
xidle14 bl14 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl14 bl14 0 14.0f
cd14 dq14 0 2.71f
xrow5c15 bl15 wl5 vddc5 0 bitcell5t
xpre15 bl15 pre_n vdd precharge
xwd15 dq15 wen bl15 vdd 0 wrdriver
xsen15 bl15 so15 vsense vdd 0 sense
xidle15 bl15 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.071 pd=33.9 ps=21.98
cbl15 bl15 0 14.0f
cd15 dq15 0 2.71f

* the measured column's latch and pin; LEN stays low in a write, and ctrl carries its line load
xlat0 so0 len dout0 vdd 0 doutlatch
cout0 dout0 0 20f
