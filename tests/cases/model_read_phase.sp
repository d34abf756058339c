stand-in for the read slice's phase needs: CLK, RD_I, RSO, LEN, PRE_N, 16 DOUT pins and 16 bitlines as PWL sources
* Cycle 0 (25 to 35 ns) reads 1 and cycle 1 (35 to 45 ns) reads 0, CLK high for 5 ns. In each
* read RD_I crosses 50% 0.5 ns after CLK falls, RSO 2 ns after CLK rises and LEN 0.2 ns after
* RSO, and PRE_N rises 0.4 ns after CLK rises and falls 1 ns after CLK falls. A DOUT pin starts
* at start (in units of VDD), crosses 50% at rise in cycle 0 and at fall in cycle 1, each within
* a 100 ps ramp. A bitline falls in cycle 1 and crosses 90% of VDD at back.
.param vdd=1.8 rsoup=2n

.param start0=0 start1=0 start2=0 start3=0 start4=0 start5=0 start6=0 start7=0
+ start8=0 start9=0 start10=0 start11=0 start12=0 start13=0 start14=0 start15=0
.param rise0=27.6n rise1=27.6n rise2=27.6n rise3=27.6n rise4=27.6n rise5=27.6n rise6=27.6n rise7=27.6n
+ rise8=27.6n rise9=27.6n rise10=27.6n rise11=27.6n rise12=27.6n rise13=27.6n rise14=27.6n rise15=27.6n
.param fall0=37.8n fall1=37.8n fall2=37.8n fall3=37.8n fall4=37.8n fall5=37.8n fall6=37.8n fall7=37.8n
+ fall8=37.8n fall9=37.8n fall10=37.8n fall11=37.8n fall12=37.8n fall13=37.8n fall14=37.8n fall15=37.8n
.param back0=41.8n back1=41.8n back2=41.8n back3=41.8n back4=41.8n back5=41.8n back6=41.8n back7=41.8n
+ back8=41.8n back9=41.8n back10=41.8n back11=41.8n back12=41.8n back13=41.8n back14=41.8n back15=41.8n

.subckt pin dout start=0 rise=27.6n fall=37.8n
vd dout 0 pwl(0 {start*vdd} {rise - 50p} {start*vdd} {rise + 50p} {vdd} {fall - 50p} {vdd} {fall + 50p} 0)
.ends pin

.subckt line bl back=41.8n
vbl bl 0 pwl(0 {vdd} 38n {vdd} 38.2n 0 41n 0 {2*back - 41n} {vdd*1.8})
.ends line

.subckt column back=41.8n
xbl bl line back={back}
.ends column

xpin0 dout0 pin start={start0} rise={rise0} fall={fall0}
xpin1 dout1 pin start={start1} rise={rise1} fall={fall1}
xpin2 dout2 pin start={start2} rise={rise2} fall={fall2}
xpin3 dout3 pin start={start3} rise={rise3} fall={fall3}
xpin4 dout4 pin start={start4} rise={rise4} fall={fall4}
xpin5 dout5 pin start={start5} rise={rise5} fall={fall5}
xpin6 dout6 pin start={start6} rise={rise6} fall={fall6}
xpin7 dout7 pin start={start7} rise={rise7} fall={fall7}
xpin8 dout8 pin start={start8} rise={rise8} fall={fall8}
xpin9 dout9 pin start={start9} rise={rise9} fall={fall9}
xpin10 dout10 pin start={start10} rise={rise10} fall={fall10}
xpin11 dout11 pin start={start11} rise={rise11} fall={fall11}
xpin12 dout12 pin start={start12} rise={rise12} fall={fall12}
xpin13 dout13 pin start={start13} rise={rise13} fall={fall13}
xpin14 dout14 pin start={start14} rise={rise14} fall={fall14}
xpin15 dout15 pin start={start15} rise={rise15} fall={fall15}
xcol column back={back0}
xbl1 bl1 line back={back1}
xbl2 bl2 line back={back2}
xbl3 bl3 line back={back3}
xbl4 bl4 line back={back4}
xbl5 bl5 line back={back5}
xbl6 bl6 line back={back6}
xbl7 bl7 line back={back7}
xbl8 bl8 line back={back8}
xbl9 bl9 line back={back9}
xbl10 bl10 line back={back10}
xbl11 bl11 line back={back11}
xbl12 bl12 line back={back12}
xbl13 bl13 line back={back13}
xbl14 bl14 line back={back14}
xbl15 bl15 line back={back15}

vclk clk 0 pwl(0 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd} 39.95n {vdd}
+ 40.05n 0)
vrd rd_i 0 pwl(0 0 26.45n 0 26.55n {vdd} 30.45n {vdd} 30.55n 0 36.45n 0 36.55n {vdd} 40.45n {vdd}
+ 40.55n 0)
vrso rso 0 pwl(0 0 {25n + rsoup - 50p} 0 {25n + rsoup + 50p} {vdd} 30.45n {vdd} 30.55n 0
+ {35n + rsoup - 50p} 0 {35n + rsoup + 50p} {vdd} 40.45n {vdd} 40.55n 0)
vlen len 0 pwl(0 0 {25.2n + rsoup - 50p} 0 {25.2n + rsoup + 50p} {vdd} 28.45n {vdd} 28.55n 0
+ {35.2n + rsoup - 50p} 0 {35.2n + rsoup + 50p} {vdd} 38.45n {vdd} 38.55n 0)
vpre pre_n 0 pwl(0 0 25.35n 0 25.45n {vdd} 30.95n {vdd} 31.05n 0 35.35n 0 35.45n {vdd} 40.95n {vdd}
+ 41.05n 0)

vkclk kclk 0 10n
vkstart kstart 0 25n
vkvdd kvdd 0 {vdd}

.tran 20p 45n

.control
run
.include $ROOT/benches/measure/read_phase.sp
.endc
.end
