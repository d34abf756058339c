* leakage bench figures, after supply_sums.sp: the last 50 ns of all ones and of all zeros
* A measure that fails keeps the value set just before it: 1 A, which fails the standby figure.

meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran idle find v(kidle) at=1n
let ivdd = -i(vsup)
let ivddl = -i(vlow)

* window 0 ends 1 ns before the second sweep (all ones), window 1 at the end (all zeros)
let ends = vector(2)
let ends[0] = t0 + (16 + idle)*tc - 1n
let ends[1] = t0 + (32 + 2*idle)*tc
let standby = vector(2)
let settle = vector(2)
let vdd_ua = vector(2)
let vddl_ua = vector(2)
let rows_ua = vector(2)
let rowsw_ua = vector(2)
let rowdec_ua = vector(2)
let ctrl_ua = vector(2)
let header_ua = vector(2)
let dout_ua = vector(2)
let column_ua = vector(2)
let bitlines_ua = vector(2)
let k = 0
while k lt 2
  let to = ends[k]
  let mid = to - 25n
  let from = to - 50n
  let vdd_a = 1
  let vddl_a = 1
  let early = 1
  let late = 1
  let ctrl_a = 1
  let header_a = 1
  let rowdec_a = 1
  let rowsw_a = 1
  let rows_a = 1
  let dout_a = 1
  let bitlines_a = 1
  meas tran vdd_a avg ivdd from=$&from to=$&to
  meas tran vddl_a avg ivddl from=$&from to=$&to
  meas tran early avg ivdd from=$&from to=$&mid
  meas tran late avg ivdd from=$&mid to=$&to
  meas tran ctrl_a avg i_ctrl from=$&from to=$&to
  meas tran header_a avg i_header from=$&from to=$&to
  meas tran rowdec_a avg i_rowdec from=$&from to=$&to
  meas tran rowsw_a avg i_rowsw from=$&from to=$&to
  meas tran rows_a avg i_vddc from=$&from to=$&to
  meas tran dout_a avg i_dout from=$&from to=$&to
  meas tran bitlines_a avg i_bitlines from=$&from to=$&to

  * each rail clamped at zero, so VDDL sinking what leaks from VDDC earns no credit
  let standby[k] = (max(vdd_a, 0) + max(vddl_a, 0))*1e6

  * Standby is settled when the two halves of the window agree.
  let settle[k] = 100*abs(late - early)/abs(late)

  * breakdown from the probes: rows is what the restore switches pass to VDDC (cells, row
  * wells and the collapse switches' leak into VDDL), column the rest of VDD beyond the
  * probed blocks
  let vdd_ua[k] = vdd_a*1e6
  let vddl_ua[k] = vddl_a*1e6
  let rows_ua[k] = rows_a*1e6
  let rowsw_ua[k] = rowsw_a*1e6
  let rowdec_ua[k] = rowdec_a*1e6
  let ctrl_ua[k] = ctrl_a*1e6
  let header_ua[k] = header_a*1e6
  let dout_ua[k] = dout_a*1e6
  let column_ua[k] = (vdd_a - rows_a - rowsw_a - rowdec_a - ctrl_a - header_a - dout_a)*1e6
  let bitlines_ua[k] = bitlines_a*1e6
  let k = k + 1
end

let standby_ua = vecmax(standby)
let settle_pct = vecmax(settle)
let ones_ua = standby[0]
let zeros_ua = standby[1]
let ones_vdd_ua = vdd_ua[0]
let ones_vddl_ua = vddl_ua[0]
let zeros_vdd_ua = vdd_ua[1]
let zeros_vddl_ua = vddl_ua[1]
let ones_rows_ua = rows_ua[0]
let ones_rowsw_ua = rowsw_ua[0]
let ones_rowdec_ua = rowdec_ua[0]
let ones_ctrl_ua = ctrl_ua[0]
let ones_sense_header_ua = header_ua[0]
let ones_dout_ua = dout_ua[0]
let ones_column_remainder_ua = column_ua[0]
let zeros_rows_ua = rows_ua[1]
let zeros_rowsw_ua = rowsw_ua[1]
let zeros_rowdec_ua = rowdec_ua[1]
let zeros_ctrl_ua = ctrl_ua[1]
let zeros_sense_header_ua = header_ua[1]
let zeros_dout_ua = dout_ua[1]
let zeros_column_remainder_ua = column_ua[1]
echo "standby_ua = $&standby_ua"
echo "ones_ua = $&ones_ua"
echo "zeros_ua = $&zeros_ua"
echo "settle_pct = $&settle_pct"
echo "ones_vdd_ua = $&ones_vdd_ua"
echo "ones_vddl_ua = $&ones_vddl_ua"
echo "zeros_vdd_ua = $&zeros_vdd_ua"
echo "zeros_vddl_ua = $&zeros_vddl_ua"
echo "ones_rows_ua = $&ones_rows_ua"
echo "ones_rowsw_ua = $&ones_rowsw_ua"
echo "ones_rowdec_ua = $&ones_rowdec_ua"
echo "ones_ctrl_ua = $&ones_ctrl_ua"
echo "ones_sense_header_ua = $&ones_sense_header_ua"
echo "ones_dout_ua = $&ones_dout_ua"
echo "ones_column_remainder_ua = $&ones_column_remainder_ua"
echo "zeros_rows_ua = $&zeros_rows_ua"
echo "zeros_rowsw_ua = $&zeros_rowsw_ua"
echo "zeros_rowdec_ua = $&zeros_rowdec_ua"
echo "zeros_ctrl_ua = $&zeros_ctrl_ua"
echo "zeros_sense_header_ua = $&zeros_sense_header_ua"
echo "zeros_dout_ua = $&zeros_dout_ua"
echo "zeros_column_remainder_ua = $&zeros_column_remainder_ua"
if $column_schematic = 1
  let ones_bitlines_ua = bitlines_ua[0]
  let zeros_bitlines_ua = bitlines_ua[1]
  echo "ones_bitlines_ua = $&ones_bitlines_ua"
  echo "zeros_bitlines_ua = $&zeros_bitlines_ua"
end
