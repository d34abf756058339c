seastore read hold: a read of 1 with CLK held high for 10 us, the column's other cells at 0
.include $ROOT/benches/harness.sp

.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n
.param thold=10u

* 16 writes (row 5 gets ffff, every other row 0000), then a read of row 5 that holds CLK high
* Inputs of cycle n change tskew after CLK rise n-1.
.param tread={tstart + 16*tclk}
.func change(k) {tstart + k*tclk + tskew}

* clock: 16 cycles, then high through the hold
vclk clk_s clk_h pulse(0 {vdd} {tstart - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk} 16)
vhold clk_h 0 pwl(0 0 {tread - tedge/2} 0 {tread + tedge/2} {vdd} {tread + thold - tedge/2} {vdd}
+ {tread + thold + tedge/2} 0)

vwe we_s 0 pwl(0 {vdd} {change(15)} {vdd} {change(15) + tedge} 0)
va0 a0_s 0 pwl(0 0 {change(0)} 0 {change(0) + tedge} {vdd} {change(1)} {vdd}
+ {change(1) + tedge} 0 {change(2)} 0 {change(2) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(4)} 0 {change(4) + tedge} {vdd} {change(5)} {vdd}
+ {change(5) + tedge} 0 {change(6)} 0 {change(6) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(8)} 0 {change(8) + tedge} {vdd} {change(9)} {vdd}
+ {change(9) + tedge} 0 {change(10)} 0 {change(10) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(12)} 0 {change(12) + tedge} {vdd} {change(13)} {vdd}
+ {change(13) + tedge} 0 {change(14)} 0 {change(14) + tedge} {vdd})
va1 a1_s 0 pwl(0 0 {change(1)} 0 {change(1) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(5)} 0 {change(5) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(9)} 0 {change(9) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(13)} 0 {change(13) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0)
va2 a2_s 0 pwl(0 0 {change(3)} 0 {change(3) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(11)} 0 {change(11) + tedge} {vdd})
va3 a3_s 0 pwl(0 0 {change(7)} 0 {change(7) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0)
vdin din_s 0 pwl(0 0 {change(4)} 0 {change(4) + tedge} {vdd} {change(5)} {vdd}
+ {change(5) + tedge} 0)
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
.options bypass=1
.tran 50p {tstart + 16*tclk + thold + 2*tclk} 0 20n

.control
* ngspice drops trtol to 1 when a deck holds XSPICE devices (the sequencer), which more than
* doubles this run. We keep the analog default of 7.
set xtrtol=7
run
.include $ROOT/benches/measure/read_hold.sp
.endc
.end
