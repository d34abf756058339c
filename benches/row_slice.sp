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
* The extracted columns carry every cell's well area, so each row well adds the strip's edge.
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

* the 16 columns as the macro instances them, row 5 holds the measured cells
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq0 so0 vsense vdd 0 column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq1 so1 vsense vdd 0 column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq2 so2 vsense vdd 0 column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq3 so3 vsense vdd 0 column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq4 so4 vsense vdd 0 column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq5 so5 vsense vdd 0 column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq6 so6 vsense vdd 0 column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq7 so7 vsense vdd 0 column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq8 so8 vsense vdd 0 column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq9 so9 vsense vdd 0 column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq10 so10 vsense vdd 0 column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq11 so11 vsense vdd 0 column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq12 so12 vsense vdd 0 column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq13 so13 vsense vdd 0 column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq14 so14 vsense vdd 0 column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddc0 vddc1 vddc2 vddc3 vddc4 vddc5 vddc6 vddc7 vddc8 vddc9 vddc10 vddc11 vddc12 vddc13 vddc14 vddc15
+ pre_n wen dq15 so15 vsense vdd 0 column

* column 0's latch and pin; LEN stays low in a write, and ctrl carries its line load
xlat0 so0 len dout0 vdd 0 doutlatch
cout0 dout0 0 20f
