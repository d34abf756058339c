* power bench stimulus, shared by the power bench and its analysis deck
.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n

* cycles repeat by four: write row 0 with 5555, read it, write row 15 with aaaa, read it
vclk clk_s 0 pulse(0 {vdd} {tstart - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
vwe we_s 0 pulse({vdd} 0 {tstart + tskew} {tedge} {tedge} {tclk - tedge} {2*tclk})
vadr adr_s 0 pulse(0 {vdd} {tstart + tclk + tskew} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
* The data toggles with the address up to cycle 12 and then holds 5555, so cycles 16 to 19
* write and read the same words as the cycles before them.
.func change(k) {tstart + k*tclk + tskew}
vodd odd_s 0 pwl(0 0 {change(1)} 0 {change(1) + tedge} {vdd} {change(3)} {vdd} {change(3) + tedge} 0
+ {change(5)} 0 {change(5) + tedge} {vdd} {change(7)} {vdd} {change(7) + tedge} 0
+ {change(9)} 0 {change(9) + tedge} {vdd} {change(11)} {vdd} {change(11) + tedge} 0)
veven even_s 0 pwl(0 {vdd} {change(1)} {vdd} {change(1) + tedge} 0 {change(3)} 0 {change(3) + tedge} {vdd}
+ {change(5)} {vdd} {change(5) + tedge} 0 {change(7)} 0 {change(7) + tedge} {vdd}
+ {change(9)} {vdd} {change(9) + tedge} 0 {change(11)} 0 {change(11) + tedge} {vdd})
ra0 adr_s a0_s 1
ra1 adr_s a1_s 1
ra2 adr_s a2_s 1
ra3 adr_s a3_s 1
rd0 even_s d0_s 1
rd1 odd_s d1_s 1
rd2 even_s d2_s 1
rd3 odd_s d3_s 1
rd4 even_s d4_s 1
rd5 odd_s d5_s 1
rd6 even_s d6_s 1
rd7 odd_s d7_s 1
rd8 even_s d8_s 1
rd9 odd_s d9_s 1
rd10 even_s d10_s 1
rd11 odd_s d11_s 1
rd12 even_s d12_s 1
rd13 odd_s d13_s 1
rd14 even_s d14_s 1
rd15 odd_s d15_s 1

.save v(vdd_s) v(vddl_s) v(vdd) i(vsup) i(vlow) v(dout0) v(dout1)

.tran 50p {tstart + 20*tclk} 0 0.5n
