stand-in for the read hold bench: the DOUT pins and column 0's bitline as PWL sources
* The read starts at 165 ns and CLK stays high for khold (100 ns here). Every DOUT rises from 0
* at 167 ns; bit 4 dips to 0 from dip to dip + 1 ns, and bit 11 rises from late.
.param vdd=1.8 dip=300n late=167n

.subckt column
vbl bl 0 pwl(0 1.8 200n 1.8 265n 1.7)
.ends column
.subckt macro
xcol0 column
.ends macro
xmac macro

vdout0 dout0 0 pwl(0 0 167n 0 167.1n {vdd})
vdout1 dout1 0 pwl(0 0 167n 0 167.1n {vdd})
vdout2 dout2 0 pwl(0 0 167n 0 167.1n {vdd})
vdout3 dout3 0 pwl(0 0 167n 0 167.1n {vdd})
vdout4 dout4 0 pwl(0 0 167n 0 167.1n {vdd} {dip} {vdd} {dip + 0.1n} 0 {dip + 1n} 0 {dip + 1.1n} {vdd})
vdout5 dout5 0 pwl(0 0 167n 0 167.1n {vdd})
vdout6 dout6 0 pwl(0 0 167n 0 167.1n {vdd})
vdout7 dout7 0 pwl(0 0 167n 0 167.1n {vdd})
vdout8 dout8 0 pwl(0 0 167n 0 167.1n {vdd})
vdout9 dout9 0 pwl(0 0 167n 0 167.1n {vdd})
vdout10 dout10 0 pwl(0 0 167n 0 167.1n {vdd})
vdout11 dout11 0 pwl(0 0 {late} 0 {late + 0.1n} {vdd})
vdout12 dout12 0 pwl(0 0 167n 0 167.1n {vdd})
vdout13 dout13 0 pwl(0 0 167n 0 167.1n {vdd})
vdout14 dout14 0 pwl(0 0 167n 0 167.1n {vdd})
vdout15 dout15 0 pwl(0 0 167n 0 167.1n {vdd})

vkclk kclk 0 10n
vkstart kstart 0 5n
vkvdd kvdd 0 {vdd}
vkhold khold 0 100n

.tran 1n 285n

.control
run
.include $ROOT/benches/measure/read_hold.sp
.endc
.end
