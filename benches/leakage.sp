seastore leakage: standby current with the clock stopped low after every row is written, all ones and then all zeros
.include $ROOT/benches/harness_cells.sp

.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n
.param sweep_reltol=3e-3

* The current still falls for microseconds after the last write, rowsw's share most, so each
* sweep settles for 1 us. The settle costs little since steps may grow to 5 ns.
.param idle=100

* cycle n of each sweep of the 16 rows, the sweeps idle cycles apart
.func ones(n) {tstart + n*tclk}
.func zeros(n) {ones(n + 16 + idle)}

* clock, 16 pulses a sweep, low in between and after
vclk clk_s 0 pwl(0 0
+ {ones(0) - tedge/2} 0 {ones(0) + tedge/2} {vdd} {ones(0) + tclk/2 - tedge/2} {vdd} {ones(0) + tclk/2 + tedge/2} 0
+ {ones(1) - tedge/2} 0 {ones(1) + tedge/2} {vdd} {ones(1) + tclk/2 - tedge/2} {vdd} {ones(1) + tclk/2 + tedge/2} 0
+ {ones(2) - tedge/2} 0 {ones(2) + tedge/2} {vdd} {ones(2) + tclk/2 - tedge/2} {vdd} {ones(2) + tclk/2 + tedge/2} 0
+ {ones(3) - tedge/2} 0 {ones(3) + tedge/2} {vdd} {ones(3) + tclk/2 - tedge/2} {vdd} {ones(3) + tclk/2 + tedge/2} 0
+ {ones(4) - tedge/2} 0 {ones(4) + tedge/2} {vdd} {ones(4) + tclk/2 - tedge/2} {vdd} {ones(4) + tclk/2 + tedge/2} 0
+ {ones(5) - tedge/2} 0 {ones(5) + tedge/2} {vdd} {ones(5) + tclk/2 - tedge/2} {vdd} {ones(5) + tclk/2 + tedge/2} 0
+ {ones(6) - tedge/2} 0 {ones(6) + tedge/2} {vdd} {ones(6) + tclk/2 - tedge/2} {vdd} {ones(6) + tclk/2 + tedge/2} 0
+ {ones(7) - tedge/2} 0 {ones(7) + tedge/2} {vdd} {ones(7) + tclk/2 - tedge/2} {vdd} {ones(7) + tclk/2 + tedge/2} 0
+ {ones(8) - tedge/2} 0 {ones(8) + tedge/2} {vdd} {ones(8) + tclk/2 - tedge/2} {vdd} {ones(8) + tclk/2 + tedge/2} 0
+ {ones(9) - tedge/2} 0 {ones(9) + tedge/2} {vdd} {ones(9) + tclk/2 - tedge/2} {vdd} {ones(9) + tclk/2 + tedge/2} 0
+ {ones(10) - tedge/2} 0 {ones(10) + tedge/2} {vdd} {ones(10) + tclk/2 - tedge/2} {vdd} {ones(10) + tclk/2 + tedge/2} 0
+ {ones(11) - tedge/2} 0 {ones(11) + tedge/2} {vdd} {ones(11) + tclk/2 - tedge/2} {vdd} {ones(11) + tclk/2 + tedge/2} 0
+ {ones(12) - tedge/2} 0 {ones(12) + tedge/2} {vdd} {ones(12) + tclk/2 - tedge/2} {vdd} {ones(12) + tclk/2 + tedge/2} 0
+ {ones(13) - tedge/2} 0 {ones(13) + tedge/2} {vdd} {ones(13) + tclk/2 - tedge/2} {vdd} {ones(13) + tclk/2 + tedge/2} 0
+ {ones(14) - tedge/2} 0 {ones(14) + tedge/2} {vdd} {ones(14) + tclk/2 - tedge/2} {vdd} {ones(14) + tclk/2 + tedge/2} 0
+ {ones(15) - tedge/2} 0 {ones(15) + tedge/2} {vdd} {ones(15) + tclk/2 - tedge/2} {vdd} {ones(15) + tclk/2 + tedge/2} 0
+ {zeros(0) - tedge/2} 0 {zeros(0) + tedge/2} {vdd} {zeros(0) + tclk/2 - tedge/2} {vdd} {zeros(0) + tclk/2 + tedge/2} 0
+ {zeros(1) - tedge/2} 0 {zeros(1) + tedge/2} {vdd} {zeros(1) + tclk/2 - tedge/2} {vdd} {zeros(1) + tclk/2 + tedge/2} 0
+ {zeros(2) - tedge/2} 0 {zeros(2) + tedge/2} {vdd} {zeros(2) + tclk/2 - tedge/2} {vdd} {zeros(2) + tclk/2 + tedge/2} 0
+ {zeros(3) - tedge/2} 0 {zeros(3) + tedge/2} {vdd} {zeros(3) + tclk/2 - tedge/2} {vdd} {zeros(3) + tclk/2 + tedge/2} 0
+ {zeros(4) - tedge/2} 0 {zeros(4) + tedge/2} {vdd} {zeros(4) + tclk/2 - tedge/2} {vdd} {zeros(4) + tclk/2 + tedge/2} 0
+ {zeros(5) - tedge/2} 0 {zeros(5) + tedge/2} {vdd} {zeros(5) + tclk/2 - tedge/2} {vdd} {zeros(5) + tclk/2 + tedge/2} 0
+ {zeros(6) - tedge/2} 0 {zeros(6) + tedge/2} {vdd} {zeros(6) + tclk/2 - tedge/2} {vdd} {zeros(6) + tclk/2 + tedge/2} 0
+ {zeros(7) - tedge/2} 0 {zeros(7) + tedge/2} {vdd} {zeros(7) + tclk/2 - tedge/2} {vdd} {zeros(7) + tclk/2 + tedge/2} 0
+ {zeros(8) - tedge/2} 0 {zeros(8) + tedge/2} {vdd} {zeros(8) + tclk/2 - tedge/2} {vdd} {zeros(8) + tclk/2 + tedge/2} 0
+ {zeros(9) - tedge/2} 0 {zeros(9) + tedge/2} {vdd} {zeros(9) + tclk/2 - tedge/2} {vdd} {zeros(9) + tclk/2 + tedge/2} 0
+ {zeros(10) - tedge/2} 0 {zeros(10) + tedge/2} {vdd} {zeros(10) + tclk/2 - tedge/2} {vdd} {zeros(10) + tclk/2 + tedge/2} 0
+ {zeros(11) - tedge/2} 0 {zeros(11) + tedge/2} {vdd} {zeros(11) + tclk/2 - tedge/2} {vdd} {zeros(11) + tclk/2 + tedge/2} 0
+ {zeros(12) - tedge/2} 0 {zeros(12) + tedge/2} {vdd} {zeros(12) + tclk/2 - tedge/2} {vdd} {zeros(12) + tclk/2 + tedge/2} 0
+ {zeros(13) - tedge/2} 0 {zeros(13) + tedge/2} {vdd} {zeros(13) + tclk/2 - tedge/2} {vdd} {zeros(13) + tclk/2 + tedge/2} 0
+ {zeros(14) - tedge/2} 0 {zeros(14) + tedge/2} {vdd} {zeros(14) + tclk/2 - tedge/2} {vdd} {zeros(14) + tclk/2 + tedge/2} 0
+ {zeros(15) - tedge/2} 0 {zeros(15) + tedge/2} {vdd} {zeros(15) + tclk/2 - tedge/2} {vdd} {zeros(15) + tclk/2 + tedge/2} 0)

* row address n in cycle n, set up just after the previous rising edge
va0 a0_s 0 pwl(0 0
+ {ones(0) + tskew} 0 {ones(0) + tskew + tedge} {vdd} {ones(1) + tskew} {vdd} {ones(1) + tskew + tedge} 0
+ {ones(2) + tskew} 0 {ones(2) + tskew + tedge} {vdd} {ones(3) + tskew} {vdd} {ones(3) + tskew + tedge} 0
+ {ones(4) + tskew} 0 {ones(4) + tskew + tedge} {vdd} {ones(5) + tskew} {vdd} {ones(5) + tskew + tedge} 0
+ {ones(6) + tskew} 0 {ones(6) + tskew + tedge} {vdd} {ones(7) + tskew} {vdd} {ones(7) + tskew + tedge} 0
+ {ones(8) + tskew} 0 {ones(8) + tskew + tedge} {vdd} {ones(9) + tskew} {vdd} {ones(9) + tskew + tedge} 0
+ {ones(10) + tskew} 0 {ones(10) + tskew + tedge} {vdd} {ones(11) + tskew} {vdd} {ones(11) + tskew + tedge} 0
+ {ones(12) + tskew} 0 {ones(12) + tskew + tedge} {vdd} {ones(13) + tskew} {vdd} {ones(13) + tskew + tedge} 0
+ {ones(14) + tskew} 0 {ones(14) + tskew + tedge} {vdd} {ones(15) + tskew} {vdd} {ones(15) + tskew + tedge} 0
+ {zeros(0) + tskew} 0 {zeros(0) + tskew + tedge} {vdd} {zeros(1) + tskew} {vdd} {zeros(1) + tskew + tedge} 0
+ {zeros(2) + tskew} 0 {zeros(2) + tskew + tedge} {vdd} {zeros(3) + tskew} {vdd} {zeros(3) + tskew + tedge} 0
+ {zeros(4) + tskew} 0 {zeros(4) + tskew + tedge} {vdd} {zeros(5) + tskew} {vdd} {zeros(5) + tskew + tedge} 0
+ {zeros(6) + tskew} 0 {zeros(6) + tskew + tedge} {vdd} {zeros(7) + tskew} {vdd} {zeros(7) + tskew + tedge} 0
+ {zeros(8) + tskew} 0 {zeros(8) + tskew + tedge} {vdd} {zeros(9) + tskew} {vdd} {zeros(9) + tskew + tedge} 0
+ {zeros(10) + tskew} 0 {zeros(10) + tskew + tedge} {vdd} {zeros(11) + tskew} {vdd} {zeros(11) + tskew + tedge} 0
+ {zeros(12) + tskew} 0 {zeros(12) + tskew + tedge} {vdd} {zeros(13) + tskew} {vdd} {zeros(13) + tskew + tedge} 0
+ {zeros(14) + tskew} 0 {zeros(14) + tskew + tedge} {vdd} {zeros(15) + tskew} {vdd} {zeros(15) + tskew + tedge} 0)
va1 a1_s 0 pwl(0 0
+ {ones(1) + tskew} 0 {ones(1) + tskew + tedge} {vdd} {ones(3) + tskew} {vdd} {ones(3) + tskew + tedge} 0
+ {ones(5) + tskew} 0 {ones(5) + tskew + tedge} {vdd} {ones(7) + tskew} {vdd} {ones(7) + tskew + tedge} 0
+ {ones(9) + tskew} 0 {ones(9) + tskew + tedge} {vdd} {ones(11) + tskew} {vdd} {ones(11) + tskew + tedge} 0
+ {ones(13) + tskew} 0 {ones(13) + tskew + tedge} {vdd} {ones(15) + tskew} {vdd} {ones(15) + tskew + tedge} 0
+ {zeros(1) + tskew} 0 {zeros(1) + tskew + tedge} {vdd} {zeros(3) + tskew} {vdd} {zeros(3) + tskew + tedge} 0
+ {zeros(5) + tskew} 0 {zeros(5) + tskew + tedge} {vdd} {zeros(7) + tskew} {vdd} {zeros(7) + tskew + tedge} 0
+ {zeros(9) + tskew} 0 {zeros(9) + tskew + tedge} {vdd} {zeros(11) + tskew} {vdd} {zeros(11) + tskew + tedge} 0
+ {zeros(13) + tskew} 0 {zeros(13) + tskew + tedge} {vdd} {zeros(15) + tskew} {vdd} {zeros(15) + tskew + tedge} 0)
va2 a2_s 0 pwl(0 0
+ {ones(3) + tskew} 0 {ones(3) + tskew + tedge} {vdd} {ones(7) + tskew} {vdd} {ones(7) + tskew + tedge} 0
+ {ones(11) + tskew} 0 {ones(11) + tskew + tedge} {vdd} {ones(15) + tskew} {vdd} {ones(15) + tskew + tedge} 0
+ {zeros(3) + tskew} 0 {zeros(3) + tskew + tedge} {vdd} {zeros(7) + tskew} {vdd} {zeros(7) + tskew + tedge} 0
+ {zeros(11) + tskew} 0 {zeros(11) + tskew + tedge} {vdd} {zeros(15) + tskew} {vdd} {zeros(15) + tskew + tedge} 0)
va3 a3_s 0 pwl(0 0
+ {ones(7) + tskew} 0 {ones(7) + tskew + tedge} {vdd} {ones(15) + tskew} {vdd} {ones(15) + tskew + tedge} 0
+ {zeros(7) + tskew} 0 {zeros(7) + tskew + tedge} {vdd} {zeros(15) + tskew} {vdd} {zeros(15) + tskew + tedge} 0)

* data, ffff in the first sweep and 0000 in the second
vwe we_s 0 dc {vdd}
vdin din_s 0 pwl(0 {vdd} {ones(15) + tskew} {vdd} {ones(15) + tskew + tedge} 0)
rd0 din_s d0_s 1
rd1 din_s d1_s 1
rd2 din_s d2_s 1
rd3 din_s d3_s 1
rd4 din_s d4_s 1
rd5 din_s d5_s 1
rd6 din_s d6_s 1
rd7 din_s d7_s 1
rd8 din_s d8_s 1
rd9 din_s d9_s 1
rd10 din_s d10_s 1
rd11 din_s d11_s 1
rd12 din_s d12_s 1
rd13 din_s d13_s 1
rd14 din_s d14_s 1
rd15 din_s d15_s 1
vkidle kidle 0 {idle}

.save v(vdd_s) v(vddl_s) i(vsup) i(vlow) i(vseqs) v(kidle)
.save v(pre_i) v(wlen_i) v(wr_i) v(rd_i) v(aq0) v(aq1) v(aq2) v(aq3)
.save v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7)
.save v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15)

* tolerance and ends of the write sweeps, for the control section
.csparam sweep_tol = {sweep_reltol}
.csparam ones_end = {ones(16)}
.csparam zeros_begin = {zeros(0) - tclk/20}
.csparam zeros_end = {zeros(16)}

.tran 100p {zeros(16 + idle)} 0 5n

.control
.include $ROOT/benches/supply_probes.sp

* Row n's cell in column n, under its schematic and its extracted name
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmac.xcol$bit[1].xcell$bit[1].q) v(xmac.xcol$bit[1].xcell$bit[1]_q)
end

* The write sweeps run at sweep_reltol and each settle with its window at ngspice's default of
* 1e-3, which saves about 40% of the run. At 1e-2 one run lost the write of 0 in rows 2, 6, 10
* and 14 to a wordline overshooting to 2.18 V, and the state check below caught it.
option reltol=$&sweep_tol
stop when time > $&ones_end
run
option reltol=1e-3
delete all
stop when time > $&zeros_begin
resume
option reltol=$&sweep_tol
delete all
stop when time > $&zeros_end
resume
option reltol=1e-3
delete all
resume
.include $ROOT/benches/supply_sums.sp
.include $ROOT/benches/measure/leakage.sp
.endc
.end
