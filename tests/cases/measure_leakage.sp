stand-in for the leakage bench: the supplies with PWL loads
* With 30 idle cycles the all-ones window is 414 to 464 ns and the all-zeros window 875 to
* 925 ns. VDD carries writes outside those windows, ones (ending at ones + drift) in the first
* and zeros in the second; VDDL carries ones_vddl and zeros_vddl.
.param vdd=1.8 vddl=0.8 writes=100u ones=2u drift=0 zeros=3u ones_vddl=0 zeros_vddl=0

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vlow vddl_s 0 {vddl}
rlow vddl_s vddl 2
iload vdd 0 pwl(0 {writes} 300n {writes} 301n {ones} 414n {ones} 464n {ones + drift} 470n {ones}
+ 471n {writes} 800n {writes} 801n {zeros})
ivddl vddl 0 pwl(0 0 300n 0 301n {ones_vddl} 470n {ones_vddl} 471n 0 800n 0 801n {zeros_vddl})

vkclk kclk 0 10n
vkstart kstart 0 5n
vkidle kidle 0 30

.tran 1n 925n

.control
set probes_ctrl = ( )
set probes_header = ( )
set probes_rowdec = ( )
set probes_rowsw = ( )
set probes_vddc = ( )
set probes_dout = ( )
set probes_bitlines = ( )
save v(vdd_s) v(vddl_s) i(vsup) i(vlow) v(kclk) v(kstart) v(kidle)
run
.include $ROOT/benches/supply_sums.sp
.include $ROOT/benches/measure/leakage.sp
.endc
.end
