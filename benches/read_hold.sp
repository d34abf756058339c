seastore read hold: a read of 1 with CLK held high for 10 us, the column's other cells at 0
.include $ROOT/benches/harness.sp

.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n
.param thold=10u

* 16 writes (row 5 gets ffff, every other row 0000), then a read of row 5 that holds CLK high
.param tread={tstart + 16*tclk}
.func ncyc(t) {max(0, floor((t - tstart - tskew)/tclk) + 1)}
.func word(n) {n - 16*floor(n/16)}
.func bitof(x, k) {floor(x/pow(2, k)) - 2*floor(x/pow(2, k+1))}
.func square(t) {(t - tstart - tclk*floor((t - tstart)/tclk)) < tclk/2}
.func clock(t) {(t >= tstart)*(t < tread)*square(t) + (t >= tread)*(t < tread + thold)}

* clock with 100 ps edges
bclk clk_b 0 v={vdd*clock(time)}
rclkb clk_b clk_s 5k
cclkb clk_s 0 20f

bwe we_s 0 v={vdd*(ncyc(time) < 16)}
bad0 a0_s 0 v={vdd*((ncyc(time) < 16)*bitof(word(ncyc(time)), 0) + (ncyc(time) > 15))}
bad1 a1_s 0 v={vdd*((ncyc(time) < 16)*bitof(word(ncyc(time)), 1))}
bad2 a2_s 0 v={vdd*((ncyc(time) < 16)*bitof(word(ncyc(time)), 2) + (ncyc(time) > 15))}
bad3 a3_s 0 v={vdd*((ncyc(time) < 16)*bitof(word(ncyc(time)), 3))}
bdin din_s 0 v={vdd*(abs(ncyc(time) - 5) < 0.5)}
rd0 din_s d0_s 1
rd1 din_s d1_s 1
rd2 din_s d2_s 1
rd3 din_s d3_s 1
rd4 din_s d4_s 1
rd5 din_s d5_s 1
rd6 din_s d6_s 1
rd7 din_s d7_s 1
rd8 din_s d8_s 1
rd9 din_s d9_s 1
rd10 din_s d10_s 1
rd11 din_s d11_s 1
rd12 din_s d12_s 1
rd13 din_s d13_s 1
rd14 din_s d14_s 1
rd15 din_s d15_s 1

vkhold khold 0 {thold}
.save v(khold) v(xmac.xcol0.bl)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* long steps are allowed through the quiet hold
.tran 50p {tstart + 16*tclk + thold + 2*tclk} 0 20n

.control
run
meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
meas tran th find v(khold) at=1n
let half = 0.5*vd

* DOUT must rise once in the read and then stay at 1 until CLK falls
let tread = t0 + 16*tc
let settled = tread + 0.5*tc
let tend = tread + th
let window = (time gt settled) * (time lt tend)
let errors = 0
let b = 0
while b lt 16
  let level = (v(dout$&b) gt half) * 1
  let last = length(level) - 1
  let steps = abs(level[1,last] - level[0,last - 1]) * window[1,last]
  let errors = errors + floor(mean(steps)*length(steps) + 0.5)
  meas tran final find v(dout$&b) at=$&tend
  let errors = errors + (final lt half)
  let b = b + 1
end
meas tran blend find v(xmac.xcol0.bl) at=$&tend
echo "errors = $&errors"
echo "bitline_end_v = $&blend"
.endc
.end
