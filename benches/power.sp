seastore power: writes and reads alternating at 100 MHz, every DIN and DOUT bit toggling
.include $ROOT/benches/harness.sp

.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n

* cycles repeat by four: write row 0 with 5555, read it, write row 15 with aaaa, read it
vclk clk_s 0 pulse(0 {vdd} {tstart - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
vwe we_s 0 pulse({vdd} 0 {tstart + tskew} {tedge} {tedge} {tclk - tedge} {2*tclk})
vadr adr_s 0 pulse(0 {vdd} {tstart + tclk + tskew} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
vodd odd_s 0 pulse(0 {vdd} {tstart + tclk + tskew} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
veven even_s 0 pulse({vdd} 0 {tstart + tclk + tskew} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
ra0 adr_s a0_s 1
ra1 adr_s a1_s 1
ra2 adr_s a2_s 1
ra3 adr_s a3_s 1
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

.save v(vdd_s) v(vddl_s) i(vsup) i(vlow) v(dout0) v(dout1)

.tran 50p {tstart + 12*tclk} 0 0.5n

.control
run
meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n

* eight cycles after four of warm-up, from each macro supply
let from = t0 + 4*tc
let to = t0 + 12*tc
let pvdd = -v(vdd_s)*i(vsup)
let pvddl = -v(vddl_s)*i(vlow)
meas tran avdd avg pvdd from=$&from to=$&to
meas tran avddl avg pvddl from=$&from to=$&to
let power = (avdd + avddl)*1e6
let vdd_uw = avdd*1e6
let vddl_uw = avddl*1e6
echo "power_uw = $&power"
echo "vdd_uw = $&vdd_uw"
echo "vddl_uw = $&vddl_uw"
.endc
.end
