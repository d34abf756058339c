stand-in for the read slice: CLK, LEN and each bit's SO and DOUT as PWL sources
* CLK crosses 50% at 5 ns and every 10 ns after, and cycle 0 starts at 25 ns. DOUT reads 1 from
* 27 ns (cycle 0) and 0 from fall (cycle 1). In cycle 1 each SO rises for 100 ps from its own
* time and LEN from lenrise.
.param vdd=1.8 lenrise=36.3n lenhigh=1.8
.param so0=36n so1=36n so2=36n so3=36n so4=36n so5=36n so6=36n so7=36n so8=36n so9=36n
+ so10=36n so11=36n so12=36n so13=36n so14=36n so15=36n
.param high3=1.8 fall12=38n

.subckt bit dout so high=1.8 fall=38n rise=36n
vdout dout 0 pwl(0 0 27n 0 27.1n {high} {fall} {high} {fall + 100p} 0)
vso so 0 pwl(0 0 26n 0 26.1n {vdd} 30n {vdd} 30.1n 0 {rise} 0 {rise + 100p} {vdd} 40n {vdd} 40.1n 0)
.ends bit

xbit0 dout0 so0 bit rise={so0}
xbit1 dout1 so1 bit rise={so1}
xbit2 dout2 so2 bit rise={so2}
xbit3 dout3 so3 bit rise={so3} high={high3}
xbit4 dout4 so4 bit rise={so4}
xbit5 dout5 so5 bit rise={so5}
xbit6 dout6 so6 bit rise={so6}
xbit7 dout7 so7 bit rise={so7}
xbit8 dout8 so8 bit rise={so8}
xbit9 dout9 so9 bit rise={so9}
xbit10 dout10 so10 bit rise={so10}
xbit11 dout11 so11 bit rise={so11}
xbit12 dout12 so12 bit rise={so12} fall={fall12}
xbit13 dout13 so13 bit rise={so13}
xbit14 dout14 so14 bit rise={so14}
xbit15 dout15 so15 bit rise={so15}

vclk clk 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
vlen len 0 pwl(0 0 {lenrise} 0 {lenrise + 100p} {lenhigh} 40n {lenhigh} 40.1n 0)
vkclk kclk 0 10n
vkstart kstart 0 25n
vkvdd kvdd 0 {vdd}

.tran 50p 45n

.control
run
.include $ROOT/benches/measure/read_slice.sp
.endc
.end
