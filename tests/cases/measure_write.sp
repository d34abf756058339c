stand-in for the write bench: row 5's wordline, supply and 16 cells as PWL sources
* Cycle 0 (15 to 25 ns) writes 1 and cycle 1 (25 to 35 ns) writes 0. WL5 crosses 50% at 18 and
* 28 ns. VDDC5 falls to VDDL from 17 to 17.5 ns and returns from 19.5 to 20 ns, with CLP's 50%
* points at 16.8 and 19.4 ns. A cell's Q ramps for 100 ps from rise to lift, follows VDDC back
* and ramps to 0 for 100 ps from fall; upset adds a step from start to stop.
.param vdd=1.8 vddl=0.8 wlsecond=1.8
.param rise0=18.2n rise1=18.2n rise2=18.2n rise3=18.2n rise4=18.2n rise5=18.2n rise6=18.2n
+ rise7=18.2n rise8=18.2n rise9=18.2n rise10=18.2n rise11=18.2n rise12=18.2n rise13=18.2n
+ rise14=18.2n rise15=18.2n
.param fall0=28.1n fall1=28.1n fall2=28.1n fall3=28.1n fall4=28.1n fall5=28.1n fall6=28.1n
+ fall7=28.1n fall8=28.1n fall9=28.1n fall10=28.1n fall11=28.1n fall12=28.1n fall13=28.1n
+ fall14=28.1n fall15=28.1n
.param lift0=1 lift15=1
.param upset0=0 start0=1n stop0=2n upset9=0 start9=1n stop9=2n

.subckt cell z rise=18.2n fall=28.1n lift=1 upset=0 start=1n stop=2n
vq q step pwl(0 0 {rise} 0 {rise + 100p} {lift} 19.5n {lift} 20n {vdd} {fall} {vdd} {fall + 100p} 0)
vstep step z pwl(0 0 {start} 0 {start + 10p} {upset} {stop} {upset} {stop + 10p} 0)
vqb qb z pwl(0 {vdd} 17n {vdd} 17.5n {vddl} {rise} {vddl} {rise + 100p} 0 {fall} 0 {fall + 100p} {vdd})
.ends cell

.subckt column z rise=18.2n fall=28.1n lift=1 upset=0 start=1n stop=2n
xcell5 z cell rise={rise} fall={fall} lift={lift} upset={upset} start={start} stop={stop}
.ends column

xcol0 0 column rise={rise0} fall={fall0} lift={lift0} upset={upset0} start={start0} stop={stop0}
xcol1 0 column rise={rise1} fall={fall1}
xcol2 0 column rise={rise2} fall={fall2}
xcol3 0 column rise={rise3} fall={fall3}
xcol4 0 column rise={rise4} fall={fall4}
xcol5 0 column rise={rise5} fall={fall5}
xcol6 0 column rise={rise6} fall={fall6}
xcol7 0 column rise={rise7} fall={fall7}
xcol8 0 column rise={rise8} fall={fall8}
xcol9 0 column rise={rise9} fall={fall9} upset={upset9} start={start9} stop={stop9}
xcol10 0 column rise={rise10} fall={fall10}
xcol11 0 column rise={rise11} fall={fall11}
xcol12 0 column rise={rise12} fall={fall12}
xcol13 0 column rise={rise13} fall={fall13}
xcol14 0 column rise={rise14} fall={fall14}
xcol15 0 column rise={rise15} fall={fall15} lift={lift15}

vwl wl5 0 pwl(0 0 17.95n 0 18.05n {vdd} 20.95n {vdd} 21.05n 0 27.95n 0 28.05n {wlsecond}
+ 30.95n {wlsecond} 31.05n 0)
vvddc vddc5 0 pwl(0 {vdd} 17n {vdd} 17.5n {vddl} 19.5n {vddl} 20n {vdd})
vclp clp 0 pwl(0 0 16.75n 0 16.85n {vdd} 19.35n {vdd} 19.45n 0)

vkclk kclk 0 10n
vkstart kstart 0 15n
vkvdd kvdd 0 {vdd}
vkvddl kvddl 0 {vddl}

.tran 50p 35n

.control
run
.include $ROOT/benches/measure/write.sp
.endc
.end
