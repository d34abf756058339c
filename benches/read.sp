seastore read: access time of a rising and a falling DOUT on every bit
.include $ROOT/benches/harness.sp

.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n

* cycles: write row 3 with 0000, row 12 with ffff, then read 3, 12, 3, 12
vclk clk_s 0 pulse(0 {vdd} {tstart - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
vwe we_s 0 pwl(0 {vdd} {tstart + tclk + tskew} {vdd} {tstart + tclk + tskew + tedge} 0)
va0 a0_s 0 pulse({vdd} 0 {tstart + tskew} {tedge} {tedge} {tclk - tedge} {2*tclk})
va1 a1_s 0 pulse({vdd} 0 {tstart + tskew} {tedge} {tedge} {tclk - tedge} {2*tclk})
va2 a2_s 0 pulse(0 {vdd} {tstart + tskew} {tedge} {tedge} {tclk - tedge} {2*tclk})
va3 a3_s 0 pulse(0 {vdd} {tstart + tskew} {tedge} {tedge} {tclk - tedge} {2*tclk})
vdin din_s 0 pwl(0 0 {tstart + tskew} 0 {tstart + tskew + tedge} {vdd} {tstart + tclk + tskew} {vdd} {tstart + tclk + tskew + tedge} 0)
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

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xmac.len) v(xmac.so0) v(xmac.so1) v(xmac.so2) v(xmac.so3) v(xmac.so4) v(xmac.so5)
.save v(xmac.so6) v(xmac.so7) v(xmac.so8) v(xmac.so9) v(xmac.so10) v(xmac.so11) v(xmac.so12)
.save v(xmac.so13) v(xmac.so14) v(xmac.so15)

.tran 50p {tstart + 6*tclk} 0 0.5n

.control
run
meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran vd find v(kvdd) at=1n
let half = 0.5*vd

* cycle 3 reads ffff after 0000, cycle 4 reads 0000 after ffff
let c3 = t0 + 3*tc
let c4 = t0 + 4*tc
let c5 = t0 + 5*tc
let c3m = c3 - 0.5n
let c4m = c4 - 0.5n
meas tran k3 when v(clk)=$&half rise=1 from=$&c3m to=$&c4
meas tran k4 when v(clk)=$&half rise=1 from=$&c4m to=$&c5
let rising = 0
let falling = 0
let slowest_so = 0
let read_errors = 0
let b = 0
while b lt 16
  meas tran up when v(dout$&b)=$&half rise=1 from=$&k3 to=$&c4
  meas tran down when v(dout$&b)=$&half fall=1 from=$&k4 to=$&c5
  if up - k3 gt rising
    let rising = up - k3
  end
  if down - k4 gt falling
    let falling = down - k4
  end
  meas tran so when v(xmac.so$&b)=$&half rise=1 from=$&k4 to=$&c5
  if so gt slowest_so
    let slowest_so = so
  end
  let e2 = c3 - 0.15n
  let e3 = c4 - 0.15n
  let e4 = c5 - 0.15n
  meas tran s2 find v(dout$&b) at=$&e2
  meas tran s3 find v(dout$&b) at=$&e3
  meas tran s4 find v(dout$&b) at=$&e4
  let read_errors = read_errors + (s2 gt half) + (s3 lt half) + (s4 gt half)
  let b = b + 1
end
let rise_ns = rising*1e9
let fall_ns = falling*1e9
let access = rise_ns
if fall_ns gt rise_ns
  let access = fall_ns
end
* LEN must open after the slowest sense output of a read of 0
meas tran lenon when v(xmac.len)=$&half rise=1 from=$&k4 to=$&c5
let len_margin = (lenon - slowest_so)*1e9
echo "access_ns = $&access"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "read_errors = $&read_errors"
echo "len_margin_ns = $&len_margin"
.endc
.end
