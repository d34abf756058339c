stand-in for the write bench's phase needs: CLK, WR_I, CLP, VDDC5, WL5, PRE_N, 16 cells and 16 bitlines as PWL sources
* Cycle 0 (15 to 25 ns) writes 1 and cycle 1 (25 to 35 ns) writes 0, CLK high for 5 ns. In each
* cycle WR_I crosses 50% 1.5 ns after CLK rises and 0.5 ns after it falls, CLP 0.3 ns after WR_I
* rises and 0.1 ns after it falls, VDDC5 is halfway back from VDDL 0.4 ns after CLP falls and WL5
* falls 7 ns after CLK rises. A cell's Q crosses its QB at flip1 and flip2 (within a 100 ps ramp),
* and a bitline driven low in cycle 2 crosses 90% of VDD at back. PRE_N rises 0.5 ns after cycle
* 1's CLK rise.
.param vdd=1.8 vddl=0.8 rest=0.4 preoff=25.5n
.param flip1_0=19n flip1_1=19n flip1_2=19n flip1_3=19n flip1_4=19n flip1_5=19n flip1_6=19n flip1_7=19n
+ flip1_8=19n flip1_9=19n flip1_10=19n flip1_11=19n flip1_12=19n flip1_13=19n flip1_14=19n flip1_15=19n
.param flip2_0=28n flip2_1=28n flip2_2=28n flip2_3=28n flip2_4=28n flip2_5=28n flip2_6=28n flip2_7=28n
+ flip2_8=28n flip2_9=28n flip2_10=28n flip2_11=28n flip2_12=28n flip2_13=28n flip2_14=28n flip2_15=28n
.param back0=32.5n back1=32.5n back2=32.5n back3=32.5n back4=32.5n back5=32.5n back6=32.5n back7=32.5n
+ back8=32.5n back9=32.5n back10=32.5n back11=32.5n back12=32.5n back13=32.5n back14=32.5n back15=32.5n

.subckt cell bl flip1=19n flip2=28n back=32.5n
vq q 0 pwl(0 0 {flip1 - 50p} 0 {flip1 + 50p} {vdd} {flip2 - 50p} {vdd} {flip2 + 50p} 0)
vqb qb 0 pwl(0 {vdd} {flip1 - 50p} {vdd} {flip1 + 50p} 0 {flip2 - 50p} 0 {flip2 + 50p} {vdd})
vbl bl 0 pwl(0 {vdd} 26.9n {vdd} 27n 0 32n 0 {2*back - 32n} {vdd*0.9*2})
.ends cell

.subckt column flip1=19n flip2=28n back=32.5n
xcell5 bl cell flip1={flip1} flip2={flip2} back={back}
.ends column

xcol0 column flip1={flip1_0} flip2={flip2_0} back={back0}
xcol1 column flip1={flip1_1} flip2={flip2_1} back={back1}
xcol2 column flip1={flip1_2} flip2={flip2_2} back={back2}
xcol3 column flip1={flip1_3} flip2={flip2_3} back={back3}
xcol4 column flip1={flip1_4} flip2={flip2_4} back={back4}
xcol5 column flip1={flip1_5} flip2={flip2_5} back={back5}
xcol6 column flip1={flip1_6} flip2={flip2_6} back={back6}
xcol7 column flip1={flip1_7} flip2={flip2_7} back={back7}
xcol8 column flip1={flip1_8} flip2={flip2_8} back={back8}
xcol9 column flip1={flip1_9} flip2={flip2_9} back={back9}
xcol10 column flip1={flip1_10} flip2={flip2_10} back={back10}
xcol11 column flip1={flip1_11} flip2={flip2_11} back={back11}
xcol12 column flip1={flip1_12} flip2={flip2_12} back={back12}
xcol13 column flip1={flip1_13} flip2={flip2_13} back={back13}
xcol14 column flip1={flip1_14} flip2={flip2_14} back={back14}
xcol15 column flip1={flip1_15} flip2={flip2_15} back={back15}

vclk clk 0 pwl(0 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd}
+ 30.05n 0)
vwr wr_i 0 pwl(0 0 16.45n 0 16.55n {vdd} 20.45n {vdd} 20.55n 0 26.45n 0 26.55n {vdd} 30.45n {vdd}
+ 30.55n 0)
vclp clp 0 pwl(0 0 16.75n 0 16.85n {vdd} 20.55n {vdd} 20.65n 0 26.75n 0 26.85n {vdd} 30.55n {vdd}
+ 30.65n 0)
vvddc vddc5 0 pwl(0 {vdd} 17n {vdd} 17.5n {vddl} {20.6n + rest*1n - 0.2n} {vddl} {20.6n + rest*1n + 0.2n} {vdd}
+ 27n {vdd} 27.5n {vddl} {30.6n + rest*1n - 0.2n} {vddl} {30.6n + rest*1n + 0.2n} {vdd})
vwl wl5 0 pwl(0 0 18.95n 0 19.05n {vdd} 21.95n {vdd} 22.05n 0 27.95n 0 28.05n {vdd} 31.95n {vdd}
+ 32.05n 0)
vpre pre_n 0 pwl(0 {vdd} 22.25n {vdd} 22.35n 0 {preoff - 50p} 0 {preoff + 50p} {vdd} 32.25n {vdd}
+ 32.35n 0)

vkclk kclk 0 10n
vkstart kstart 0 15n
vkvdd kvdd 0 {vdd}
vkvddl kvddl 0 {vddl}

.tran 20p 35n

.control
run
.include $ROOT/benches/measure/write_phase.sp
.endc
.end
