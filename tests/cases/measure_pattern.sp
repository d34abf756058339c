stand-in for the pattern bench: DOUT pins and the macro's wordlines as PWL sources
* CLK rises at 5 ns and every 10 ns after. The test writes pattern_dout.sp, the 16 DOUT sources.
* Each wordline is high from 1 to 5 ns into the cycles that address its row (cycle n addresses
* row n mod 16), and WL13 rises by bump volts from 3 to 4 ns into cycle bumped.
.param vdd=1.8 bump=0 bumped=70
.include pattern_dout.sp

.subckt macro bump=0 bumped=70
vwl0 wl0 0 pulse(0 {vdd} 6n 100p 100p 4n 160n)
vwl1 wl1 0 pulse(0 {vdd} 16n 100p 100p 4n 160n)
vwl2 wl2 0 pulse(0 {vdd} 26n 100p 100p 4n 160n)
vwl3 wl3 0 pulse(0 {vdd} 36n 100p 100p 4n 160n)
vwl4 wl4 0 pulse(0 {vdd} 46n 100p 100p 4n 160n)
vwl5 wl5 0 pulse(0 {vdd} 56n 100p 100p 4n 160n)
vwl6 wl6 0 pulse(0 {vdd} 66n 100p 100p 4n 160n)
vwl7 wl7 0 pulse(0 {vdd} 76n 100p 100p 4n 160n)
vwl8 wl8 0 pulse(0 {vdd} 86n 100p 100p 4n 160n)
vwl9 wl9 0 pulse(0 {vdd} 96n 100p 100p 4n 160n)
vwl10 wl10 0 pulse(0 {vdd} 106n 100p 100p 4n 160n)
vwl11 wl11 0 pulse(0 {vdd} 116n 100p 100p 4n 160n)
vwl12 wl12 0 pulse(0 {vdd} 126n 100p 100p 4n 160n)
vwl13 wl13 bumped13 pulse(0 {vdd} 136n 100p 100p 4n 160n)
vbump bumped13 0 pwl(0 0 {5n + bumped*10n + 3n} 0 {5n + bumped*10n + 3.1n} {bump}
+ {5n + bumped*10n + 4n} {bump} {5n + bumped*10n + 4.1n} 0)
vwl14 wl14 0 pulse(0 {vdd} 146n 100p 100p 4n 160n)
vwl15 wl15 0 pulse(0 {vdd} 156n 100p 100p 4n 160n)
.ends macro
xmac macro bump={bump} bumped={bumped}

vkclk kclk 0 10n
vkstart kstart 0 5n
vkvdd kvdd 0 {vdd}

.tran 1n 1126n

.control
run
.include $ROOT/benches/measure/pattern.sp
.endc
.end
