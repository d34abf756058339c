stand-in for the leakage bench: the supplies with PWL loads, the sequencer's outputs and the array's diagonal cells
* With 30 idle cycles the all-ones window is 414 to 464 ns and the all-zeros window 875 to
* 925 ns. VDD carries writes outside those windows, ones (ending at ones + drift) in the first
* and zeros in the second; VDDL carries ones_vddl and zeros_vddl, VDDS ones_seq and zeros_seq.
* The data turns from ones to zeros at 600 ns. Row n's cell of column n is in xcol n, by its
* extracted name (flatcol) or its schematic one (deepcol).
.param vdd=1.8 vddl=0.8 writes=100u ones=2u drift=0 zeros=3u ones_vddl=0 zeros_vddl=0
.param ones_seq=0.3u zeros_seq=0.4u

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vlow vddl_s 0 {vddl}
rlow vddl_s vddl 2
vseqs vdds 0 {vdd}
iload vdd 0 pwl(0 {writes} 300n {writes} 301n {ones} 414n {ones} 464n {ones + drift} 470n {ones}
+ 471n {writes} 800n {writes} 801n {zeros})
ivddl vddl 0 pwl(0 0 300n 0 301n {ones_vddl} 470n {ones_vddl} 471n 0 800n 0 801n {zeros_vddl})
iseq vdds 0 pwl(0 {writes} 300n {writes} 301n {ones_seq} 470n {ones_seq} 471n {writes} 800n {writes}
+ 801n {zeros_seq})

* sequencer outputs in standby
vpre pre_i 0 {vdd}
vwlen wlen_i 0 0
vwr wr_i 0 0
vrd rd_i 0 0
vaq0 aq0 0 {vdd}
vaq1 aq1 0 {vdd}
vaq2 aq2 0 {vdd}
vaq3 aq3 0 {vdd}
vdq0 dq0 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq1 dq1 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq2 dq2 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq3 dq3 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq4 dq4 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq5 dq5 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq6 dq6 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq7 dq7 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq8 dq8 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq9 dq9 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq10 dq10 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq11 dq11 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq12 dq12 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq13 dq13 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq14 dq14 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vdq15 dq15 0 pwl(0 {vdd} 600n {vdd} 601n 0)

* array
.subckt flatcol z
vq0 xcell0_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq1 xcell1_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq2 xcell2_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq3 xcell3_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq4 xcell4_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq5 xcell5_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq6 xcell6_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq7 xcell7_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq8 xcell8_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq9 xcell9_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq10 xcell10_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq11 xcell11_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq12 xcell12_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq13 xcell13_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq14 xcell14_q z pwl(0 {vdd} 600n {vdd} 601n 0)
vq15 xcell15_q z pwl(0 {vdd} 600n {vdd} 601n 0)
.ends flatcol

.subckt stuckcol z
vq0 xcell0_q z {vdd}
vq1 xcell1_q z {vdd}
vq2 xcell2_q z {vdd}
vq3 xcell3_q z {vdd}
vq4 xcell4_q z {vdd}
vq5 xcell5_q z {vdd}
vq6 xcell6_q z {vdd}
vq7 xcell7_q z {vdd}
vq8 xcell8_q z {vdd}
vq9 xcell9_q z {vdd}
vq10 xcell10_q z {vdd}
vq11 xcell11_q z {vdd}
vq12 xcell12_q z {vdd}
vq13 xcell13_q z {vdd}
vq14 xcell14_q z {vdd}
vq15 xcell15_q z {vdd}
.ends stuckcol

.subckt cell z
vq q z pwl(0 {vdd} 600n {vdd} 601n 0)
.ends cell

.subckt write z
rpub pub z 1k
.ends write

.subckt deepcol z
xcell0 z cell
xcell1 z cell
xcell2 z cell
xcell3 z cell
xcell4 z cell
xcell5 z cell
xcell6 z cell
xcell7 z cell
xcell8 z cell
xcell9 z cell
xcell10 z cell
xcell11 z cell
xcell12 z cell
xcell13 z cell
xcell14 z cell
xcell15 z cell
xwrite z write
.ends deepcol

.subckt array z
xcol0 0 flatcol
xcol1 0 flatcol
xcol2 0 flatcol
xcol3 0 flatcol
xcol4 0 flatcol
xcol5 0 flatcol
xcol6 0 flatcol
xcol7 0 flatcol
xcol8 0 flatcol
xcol9 0 flatcol
xcol10 0 flatcol
xcol11 0 flatcol
xcol12 0 flatcol
xcol13 0 flatcol
xcol14 0 flatcol
xcol15 0 flatcol
.ends array

xmac 0 array

vkclk kclk 0 10n
vkstart kstart 0 5n
vkidle kidle 0 30
vkvdd kvdd 0 {vdd}

.tran 1n 925n

.control
set probes_ctrl = ( )
set probes_header = ( )
set probes_rowdec = ( )
set probes_rowsw = ( )
set probes_vddc = ( )
set probes_dout = ( )
set probes_bitlines = ( )
save v(vdd_s) v(vddl_s) i(vsup) i(vlow) i(vseqs) v(kclk) v(kstart) v(kidle) v(kvdd)
save v(pre_i) v(wlen_i) v(wr_i) v(rd_i) v(aq0) v(aq1) v(aq2) v(aq3)
save v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7)
save v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15)
save v(xmac.xcol0.xwrite.pub)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmac.xcol$bit[1].xcell$bit[1].q) v(xmac.xcol$bit[1].xcell$bit[1]_q)
end
run
.include $ROOT/benches/supply_sums.sp
.include $ROOT/benches/measure/leakage.sp
.endc
.end
