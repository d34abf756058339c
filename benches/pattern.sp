seastore pattern: checkerboard, inverse and walking ones written and read back
.include $ROOT/benches/harness.sp

.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n

* inputs of cycle n change tskew after CLK rise n-1, and are taken at rise n
.include $ROOT/benches/pattern_stimulus.sp

* clock, starting low
vclk clk_s 0 pulse(0 {vdd} {tstart - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xmac.wl0) v(xmac.wl1) v(xmac.wl2) v(xmac.wl3) v(xmac.wl4) v(xmac.wl5) v(xmac.wl6) v(xmac.wl7)
.save v(xmac.wl8) v(xmac.wl9) v(xmac.wl10) v(xmac.wl11) v(xmac.wl12) v(xmac.wl13) v(xmac.wl14) v(xmac.wl15)

* Bypass skips the idle cells' model evaluation once their terminals have settled.
.options bypass=1
.tran 50p {tstart + 112*tclk + 1n} 0 0.5n

.control
* ngspice drops trtol to 1 when a deck holds XSPICE devices (the sequencer), which more than
* doubles this run. We keep the analog default of 7, which moves the read edges by about 3%.
set xtrtol=7
run
.include $ROOT/benches/measure/pattern.sp
.endc
.end
