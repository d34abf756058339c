* macro, supplies, pin sources and DOUT loads shared by the whole-macro harnesses
.include $ROOT/cells/seastore.sp

* supplies, each through its own source impedance; the sequencer has its own
vsup vdd_s 0 pwl(0 0 2n {vdd})
rsup vdd_s vdd 0.5
cdec vdd 0 20p
vlow vddl_s 0 pwl(0 0 2n {vddl})
rlow vddl_s vddl 2
cdecl vddl 0 10p
vseqs vdds 0 pwl(0 0 2n {vdd})

* clock through its source impedance
rclk clk_s clk 200
cclk clk 0 10f

* inputs through source impedance
rpinwe we_s we 5k
cpinwe we 0 10f
rpina0 a0_s a0 5k
cpina0 a0 0 10f
rpina1 a1_s a1 5k
cpina1 a1 0 10f
rpina2 a2_s a2 5k
cpina2 a2 0 10f
rpina3 a3_s a3 5k
cpina3 a3 0 10f
rpind0 d0_s din0 5k
cpind0 din0 0 10f
rpind1 d1_s din1 5k
cpind1 din1 0 10f
rpind2 d2_s din2 5k
cpind2 din2 0 10f
rpind3 d3_s din3 5k
cpind3 din3 0 10f
rpind4 d4_s din4 5k
cpind4 din4 0 10f
rpind5 d5_s din5 5k
cpind5 din5 0 10f
rpind6 d6_s din6 5k
cpind6 din6 0 10f
rpind7 d7_s din7 5k
cpind7 din7 0 10f
rpind8 d8_s din8 5k
cpind8 din8 0 10f
rpind9 d9_s din9 5k
cpind9 din9 0 10f
rpind10 d10_s din10 5k
cpind10 din10 0 10f
rpind11 d11_s din11 5k
cpind11 din11 0 10f
rpind12 d12_s din12 5k
cpind12 din12 0 10f
rpind13 d13_s din13 5k
cpind13 din13 0 10f
rpind14 d14_s din14 5k
cpind14 din14 0 10f
rpind15 d15_s din15 5k
cpind15 din15 0 10f

* macro
xmac pre_i wlen_i wr_i rd_i aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 vddl seastore

* DOUT pins
cout0 dout0 0 20f
cout1 dout1 0 20f
cout2 dout2 0 20f
cout3 dout3 0 20f
cout4 dout4 0 20f
cout5 dout5 0 20f
cout6 dout6 0 20f
cout7 dout7 0 20f
cout8 dout8 0 20f
cout9 dout9 0 20f
cout10 dout10 0 20f
cout11 dout11 0 20f
cout12 dout12 0 20f
cout13 dout13 0 20f
cout14 dout14 0 20f
cout15 dout15 0 20f

* bench constants read back in the control section
vkclk kclk 0 {tclk}
vkstart kstart 0 {tstart}
vkvdd kvdd 0 {vdd}
vkvddl kvddl 0 {vddl}
.save v(kclk) v(kstart) v(kvdd) v(kvddl) v(clk)
