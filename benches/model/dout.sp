seastore model block: LEN or SO to DOUT through the output latch into 20 fF
.include $ROOT/benches/seqout.sp

.param tclk=10n
.param tstart=5n

* supplies, each through its own source impedance
vsup vdd_s 0 pwl(0 0 2n {vdd})
rsup vdd_s vdd 0.5
cdec vdd 0 20p
vseqs vdds 0 pwl(0 0 2n {vdd})

* The sequencer's phase enables for three reads, timed as in the write bench: PRE_I and WLEN_I
* follow CLK by tphase, RD_I rises tenable after CLK rises and falls tenable_fall after it falls.
.param tphase=0.354n tenable=1.504n tenable_fall=0.454n
.param td=100p
vpre n_pre_i 0 pulse({vdd} 0 {tstart + tphase} {td} {td} {tclk/2 - td} {tclk})
vwlen n_wlen_i 0 pulse(0 {vdd} {tstart + tphase} {td} {td} {tclk/2 - td} {tclk})
vrd n_rd_i 0 pulse(0 {vdd} {tstart + tenable} {td} {td} {tclk/2 + tenable_fall - tenable - td} {tclk})
vwr n_wr_i 0 0
vclk clk 0 pulse(0 {vdd} {tstart - td/2} {td} {td} {tclk/2 - td} {tclk})

xout n_pre_i n_wlen_i n_wr_i n_rd_i 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_i wlen_i wr_i rd_i aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vdds 0 seqout

* LEN comes from ctrl itself. Its other lines are left open, as LEN does not depend on them.
xctrl pre_i wlen_i wr_i rd_i pre_n wlen clp wen len vdd 0 ctrl

* Reads of 0, 1 and 0. The bitline of a 0 falls early in the cycle, so SO is up before LEN
* opens, as in the read slice, and it is back up well after LEN has closed.
.param tbl=0.3n tfall=0.2n trest=7n
vbl bl 0 pwl(0 {vdd} {tstart + tbl} {vdd} {tstart + tbl + tfall} 0
+ {tstart + trest} 0 {tstart + trest + tfall} {vdd}
+ {tstart + 2*tclk + tbl} {vdd} {tstart + 2*tclk + tbl + tfall} 0
+ {tstart + 2*tclk + trest} 0 {tstart + 2*tclk + trest + tfall} {vdd})

* the 16 sense outputs, latches and pins
xsen0 bl so0 vdd 0 sense
xlat0 so0 len dout0 vdd 0 doutlatch
cout0 dout0 0 20f
xsen1 bl so1 vdd 0 sense
xlat1 so1 len dout1 vdd 0 doutlatch
cout1 dout1 0 20f
xsen2 bl so2 vdd 0 sense
xlat2 so2 len dout2 vdd 0 doutlatch
cout2 dout2 0 20f
xsen3 bl so3 vdd 0 sense
xlat3 so3 len dout3 vdd 0 doutlatch
cout3 dout3 0 20f
xsen4 bl so4 vdd 0 sense
xlat4 so4 len dout4 vdd 0 doutlatch
cout4 dout4 0 20f
xsen5 bl so5 vdd 0 sense
xlat5 so5 len dout5 vdd 0 doutlatch
cout5 dout5 0 20f
xsen6 bl so6 vdd 0 sense
xlat6 so6 len dout6 vdd 0 doutlatch
cout6 dout6 0 20f
xsen7 bl so7 vdd 0 sense
xlat7 so7 len dout7 vdd 0 doutlatch
cout7 dout7 0 20f
xsen8 bl so8 vdd 0 sense
xlat8 so8 len dout8 vdd 0 doutlatch
cout8 dout8 0 20f
xsen9 bl so9 vdd 0 sense
xlat9 so9 len dout9 vdd 0 doutlatch
cout9 dout9 0 20f
xsen10 bl so10 vdd 0 sense
xlat10 so10 len dout10 vdd 0 doutlatch
cout10 dout10 0 20f
xsen11 bl so11 vdd 0 sense
xlat11 so11 len dout11 vdd 0 doutlatch
cout11 dout11 0 20f
xsen12 bl so12 vdd 0 sense
xlat12 so12 len dout12 vdd 0 doutlatch
cout12 dout12 0 20f
xsen13 bl so13 vdd 0 sense
xlat13 so13 len dout13 vdd 0 doutlatch
cout13 dout13 0 20f
xsen14 bl so14 vdd 0 sense
xlat14 so14 len dout14 vdd 0 doutlatch
cout14 dout14 0 20f
xsen15 bl so15 vdd 0 sense
xlat15 so15 len dout15 vdd 0 doutlatch
cout15 dout15 0 20f

* bench constants read back in the control section
vkclk kclk 0 {tclk}
vkstart kstart 0 {tstart}
vkvdd kvdd 0 {vdd}

.save v(kclk) v(kstart) v(kvdd) v(clk) v(len) v(so0) v(dout0)

* trtol 1 as in the whole-macro read, whose sequencer holds it there
.options trtol=1
.tran 50p {tstart + 3*tclk} 0 0.5n

.control
run
meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
let half = 0.5*vd

* cycle 1 reads 1 after a 0, cycle 2 reads 0 after the 1
let c1 = t0 + tc
let c2 = t0 + 2*tc
let c3 = t0 + 3*tc
let c1m = c1 - 0.5n
let c2m = c2 - 0.5n
meas tran tclk1 when v(clk)=$&half rise=1 from=$&c1m to=$&c2
meas tran tclk0 when v(clk)=$&half rise=1 from=$&c2m to=$&c3
meas tran tlen1 when v(len)=$&half rise=1 from=$&tclk1 to=$&c2
meas tran tlen0 when v(len)=$&half rise=1 from=$&tclk0 to=$&c3
meas tran tso0 when v(so0)=$&half rise=1 from=$&c2m to=$&c3
meas tran tup when v(dout0)=$&half rise=1 from=$&tclk1 to=$&c2
meas tran tdown when v(dout0)=$&half fall=1 from=$&tclk0 to=$&c3

* the read of 1 must leave SO low
let e1 = c2 - 0.15n
meas tran tso1 find v(so0) at=$&e1

echo "read1_len_s = $&tlen1"
echo "read1_so_v = $&tso1"
echo "read1_dout_s = $&tup"
echo "read0_len_s = $&tlen0"
echo "read0_so_s = $&tso0"
echo "read0_dout_s = $&tdown"
echo "vdd_v = $&vd"
.endc
.end
