seastore leakage: standby current with the clock stopped low after every row is written, all ones and then all zeros
.include $ROOT/benches/harness.sp

.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n
.param idle=30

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

.save v(vdd_s) v(vddl_s) i(vsup) i(vlow) v(kidle)

.tran 100p {zeros(16 + idle)} 0 0.5n

.control
.include $ROOT/benches/supply_probes.sp
run
.include $ROOT/benches/supply_sums.sp
meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran idle find v(kidle) at=1n
let ivdd = -i(vsup)
let ivddl = -i(vlow)

* all ones, the last 50 ns before the second sweep
let to = t0 + (16 + idle)*tc - 1e-9
let mid = to - 25e-9
let from = to - 50e-9
meas tran ones_vdd avg ivdd from=$&from to=$&to
meas tran ones_vddl avg ivddl from=$&from to=$&to
meas tran ones_early avg ivdd from=$&from to=$&mid
meas tran ones_late avg ivdd from=$&mid to=$&to
meas tran ones_ctrl avg i_ctrl from=$&from to=$&to
meas tran ones_rowdec avg i_rowdec from=$&from to=$&to
meas tran ones_rowsw avg i_rowsw from=$&from to=$&to
meas tran ones_rows avg i_vddc from=$&from to=$&to
meas tran ones_dout avg i_dout from=$&from to=$&to
meas tran ones_bitlines avg i_bitlines from=$&from to=$&to
meas tran ones_sense avg i_sense from=$&from to=$&to

* all zeros, the last 50 ns of the run
let to = t0 + (32 + 2*idle)*tc
let mid = to - 25e-9
let from = to - 50e-9
meas tran zeros_vdd avg ivdd from=$&from to=$&to
meas tran zeros_vddl avg ivddl from=$&from to=$&to
meas tran zeros_early avg ivdd from=$&from to=$&mid
meas tran zeros_late avg ivdd from=$&mid to=$&to
meas tran zeros_ctrl avg i_ctrl from=$&from to=$&to
meas tran zeros_rowdec avg i_rowdec from=$&from to=$&to
meas tran zeros_rowsw avg i_rowsw from=$&from to=$&to
meas tran zeros_rows avg i_vddc from=$&from to=$&to
meas tran zeros_dout avg i_dout from=$&from to=$&to
meas tran zeros_bitlines avg i_bitlines from=$&from to=$&to
meas tran zeros_sense avg i_sense from=$&from to=$&to

* each rail clamped at zero, so VDDL sinking what leaks from VDDC earns no credit
let ones_paid = ones_vdd
let zeros_paid = zeros_vdd
if ones_paid < 0
  let ones_paid = 0
end
if zeros_paid < 0
  let zeros_paid = 0
end
if ones_vddl > 0
  let ones_paid = ones_paid + ones_vddl
end
if zeros_vddl > 0
  let zeros_paid = zeros_paid + zeros_vddl
end
let ones_ua = ones_paid*1e6
let zeros_ua = zeros_paid*1e6
let standby_ua = ones_ua
if zeros_ua > ones_ua
  let standby_ua = zeros_ua
end
echo "standby_ua = $&standby_ua"
echo "ones_ua = $&ones_ua"
echo "zeros_ua = $&zeros_ua"

* Standby is settled when the two halves of each window agree.
let ones_settle = 100*abs(ones_late - ones_early)/abs(ones_late)
let zeros_settle = 100*abs(zeros_late - zeros_early)/abs(zeros_late)
let settle_pct = ones_settle
if zeros_settle > ones_settle
  let settle_pct = zeros_settle
end
echo "settle_pct = $&settle_pct"

* breakdown from the probes: rows is what the restore switches pass to VDDC (cells, row wells
* and the collapse switches' leak into VDDL), column the rest of VDD beyond the probed blocks
let ones_vdd_ua = ones_vdd*1e6
let ones_vddl_ua = ones_vddl*1e6
let zeros_vdd_ua = zeros_vdd*1e6
let zeros_vddl_ua = zeros_vddl*1e6
echo "ones_vdd_ua = $&ones_vdd_ua"
echo "ones_vddl_ua = $&ones_vddl_ua"
echo "zeros_vdd_ua = $&zeros_vdd_ua"
echo "zeros_vddl_ua = $&zeros_vddl_ua"
let ones_rows_ua = ones_rows*1e6
let ones_rowsw_ua = ones_rowsw*1e6
let ones_rowdec_ua = ones_rowdec*1e6
let ones_ctrl_ua = ones_ctrl*1e6
let ones_dout_ua = ones_dout*1e6
let ones_column = ones_vdd - ones_rows - ones_rowsw - ones_rowdec - ones_ctrl - ones_dout
let ones_column_ua = ones_column*1e6
let zeros_rows_ua = zeros_rows*1e6
let zeros_rowsw_ua = zeros_rowsw*1e6
let zeros_rowdec_ua = zeros_rowdec*1e6
let zeros_ctrl_ua = zeros_ctrl*1e6
let zeros_dout_ua = zeros_dout*1e6
let zeros_column = zeros_vdd - zeros_rows - zeros_rowsw - zeros_rowdec - zeros_ctrl - zeros_dout
let zeros_column_ua = zeros_column*1e6
echo "ones_rows_ua = $&ones_rows_ua"
echo "ones_rowsw_ua = $&ones_rowsw_ua"
echo "ones_rowdec_ua = $&ones_rowdec_ua"
echo "ones_ctrl_ua = $&ones_ctrl_ua"
echo "ones_dout_ua = $&ones_dout_ua"
echo "ones_column_remainder_ua = $&ones_column_ua"
echo "zeros_rows_ua = $&zeros_rows_ua"
echo "zeros_rowsw_ua = $&zeros_rowsw_ua"
echo "zeros_rowdec_ua = $&zeros_rowdec_ua"
echo "zeros_ctrl_ua = $&zeros_ctrl_ua"
echo "zeros_dout_ua = $&zeros_dout_ua"
echo "zeros_column_remainder_ua = $&zeros_column_ua"
if $column_schematic = 1
  let ones_bitlines_ua = ones_bitlines*1e6
  let ones_sense_ua = ones_sense*1e6
  let zeros_bitlines_ua = zeros_bitlines*1e6
  let zeros_sense_ua = zeros_sense*1e6
  echo "ones_bitlines_ua = $&ones_bitlines_ua"
  echo "ones_sense_ua = $&ones_sense_ua"
  echo "zeros_bitlines_ua = $&zeros_bitlines_ua"
  echo "zeros_sense_ua = $&zeros_sense_ua"
end
.endc
.end
