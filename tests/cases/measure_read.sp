stand-in for the read bench: CLK, each DOUT pin and the macro's SO and LEN as PWL sources
* CLK crosses 50% at 5 ns and every 10 ns after. Each DOUT reads 0 in cycle 2 (from its start
* level), 1 from its rise in cycle 3 and 0 from its fall in cycle 4, each edge 100 ps long.
* In cycle 4 each SO rises from its own time and LEN from lenrise.
.param vdd=1.8 lenrise=47n lenhigh=1.8 start4=0
.param rise0=37n rise1=37n rise2=37n rise3=37n rise4=37n rise5=37n rise6=37n rise7=37n
+ rise8=37n rise9=37n rise10=37n rise11=37n rise12=37n rise13=37n rise14=37n rise15=37n
.param fall0=47.2n fall1=47.2n fall2=47.2n fall3=47.2n fall4=47.2n fall5=47.2n fall6=47.2n
+ fall7=47.2n fall8=47.2n fall9=47.2n fall10=47.2n fall11=47.2n fall12=47.2n fall13=47.2n
+ fall14=47.2n fall15=47.2n
.param so0=46.8n so5=46.8n so15=46.8n

.subckt pin dout start=0 rise=37n fall=47.2n
vdout dout 0 pwl(0 {start} 35.5n {start} 35.6n 0 {rise} 0 {rise + 100p} {vdd} {fall} {vdd} {fall + 100p} 0)
.ends pin

.subckt sense so rise=46.8n
vso so 0 pwl(0 0 36.8n 0 36.9n {vdd} 40n {vdd} 40.1n 0 {rise} 0 {rise + 100p} {vdd} 50n {vdd} 50.1n 0)
.ends sense

.subckt macro so0=46.8n so5=46.8n so15=46.8n
xso0 so0 sense rise={so0}
xso1 so1 sense
xso2 so2 sense
xso3 so3 sense
xso4 so4 sense
xso5 so5 sense rise={so5}
xso6 so6 sense
xso7 so7 sense
xso8 so8 sense
xso9 so9 sense
xso10 so10 sense
xso11 so11 sense
xso12 so12 sense
xso13 so13 sense
xso14 so14 sense
xso15 so15 sense rise={so15}
vlen len 0 pwl(0 0 37n 0 37.1n {vdd} 40n {vdd} 40.1n 0 {lenrise} 0 {lenrise + 100p} {lenhigh})
.ends macro

xmac macro so0={so0} so5={so5} so15={so15}
xpin0 dout0 pin rise={rise0} fall={fall0}
xpin1 dout1 pin rise={rise1} fall={fall1}
xpin2 dout2 pin rise={rise2} fall={fall2}
xpin3 dout3 pin rise={rise3} fall={fall3}
xpin4 dout4 pin rise={rise4} fall={fall4} start={start4}
xpin5 dout5 pin rise={rise5} fall={fall5}
xpin6 dout6 pin rise={rise6} fall={fall6}
xpin7 dout7 pin rise={rise7} fall={fall7}
xpin8 dout8 pin rise={rise8} fall={fall8}
xpin9 dout9 pin rise={rise9} fall={fall9}
xpin10 dout10 pin rise={rise10} fall={fall10}
xpin11 dout11 pin rise={rise11} fall={fall11}
xpin12 dout12 pin rise={rise12} fall={fall12}
xpin13 dout13 pin rise={rise13} fall={fall13}
xpin14 dout14 pin rise={rise14} fall={fall14}
xpin15 dout15 pin rise={rise15} fall={fall15}

vclk clk 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
vkclk kclk 0 10n
vkstart kstart 0 5n
vkvdd kvdd 0 {vdd}

.tran 50p 55n

.control
run
.include $ROOT/benches/measure/read.sp
.endc
.end
