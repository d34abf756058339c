seastore leakage: standby current with the clock stopped low
.include $ROOT/benches/harness.sp

.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n

* two writes (row 0 with 5555, row 1 with aaaa), then CLK stays low
vclk clk_s 0 pwl(0 0 {tstart - tedge/2} 0 {tstart + tedge/2} {vdd} {tstart + tclk/2 - tedge/2} {vdd}
+ {tstart + tclk/2 + tedge/2} 0 {tstart + tclk - tedge/2} 0 {tstart + tclk + tedge/2} {vdd}
+ {tstart + 1.5*tclk - tedge/2} {vdd} {tstart + 1.5*tclk + tedge/2} 0)
vwe we_s 0 dc {vdd}
vadr adr_s 0 pwl(0 0 {tstart + tskew} 0 {tstart + tskew + tedge} {vdd})
vodd odd_s 0 pwl(0 0 {tstart + tskew} 0 {tstart + tskew + tedge} {vdd})
veven even_s 0 pwl(0 {vdd} {tstart + tskew} {vdd} {tstart + tskew + tedge} 0)
rwa0 adr_s a0_s 1
rwa1 0 a1_s 1
rwa2 0 a2_s 1
rwa3 0 a3_s 1
rd0 even_s d0_s 1
rd1 odd_s d1_s 1
rd2 even_s d2_s 1
rd3 odd_s d3_s 1
rd4 even_s d4_s 1
rd5 odd_s d5_s 1
rd6 even_s d6_s 1
rd7 odd_s d7_s 1
rd8 even_s d8_s 1
rd9 odd_s d9_s 1
rd10 even_s d10_s 1
rd11 odd_s d11_s 1
rd12 even_s d12_s 1
rd13 odd_s d13_s 1
rd14 even_s d14_s 1
rd15 odd_s d15_s 1

.save v(vdd_s) v(vddl_s) i(vsup) i(vlow)

* standby is taken well after the last write has settled
.tran 100p {tstart + 200n}

.control
run
meas tran t0 find v(kstart) at=1n
let from = t0 + 150n
let to = t0 + 200n
let ivdd = -i(vsup)
let ivddl = abs(i(vlow))
meas tran avdd avg ivdd from=$&from to=$&to
meas tran avddl avg ivddl from=$&from to=$&to
let standby = (avdd + avddl)*1e6
let vdd_ua = avdd*1e6
let vddl_ua = avddl*1e6
echo "standby_ua = $&standby"
echo "vdd_ua = $&vdd_ua"
echo "vddl_ua = $&vddl_ua"
.endc
.end
