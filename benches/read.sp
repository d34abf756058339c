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
.include $ROOT/benches/measure/read.sp
.endc
.end
