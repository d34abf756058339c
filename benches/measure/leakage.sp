* leakage bench figures, after supply_sums.sp: the last 50 ns of all ones and of all zeros
* A measure that fails keeps the value set just before it: 1 A, which fails the standby figure,
* or a level halfway between the rails, which counts as a state error.

meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
meas tran idle find v(kidle) at=1n
let vdd_v = 1
meas tran vdd_v find v(kvdd) at=1n
let ivdd = -i(vsup)
let ivddl = -i(vlow)
let ivdds = -i(vseqs)

* window 0 ends 1 ns before the second sweep (all ones), window 1 at the end (all zeros)
let ends = vector(2)
let ends[0] = t0 + (16 + idle)*tc - 1n
let ends[1] = t0 + (32 + 2*idle)*tc
let standby = vector(2)
let settle = vector(2)
let vdd_ua = vector(2)
let vddl_ua = vector(2)
let seq_ua = vector(2)
let array_ua = vector(2)
let cell_errors = vector(2)
let seq_errors = vector(2)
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
  let vdds_a = 1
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
  meas tran vdds_a avg ivdds from=$&from to=$&to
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
  let standby[k] = (max(vdd_a, 0) + max(vddl_a, 0) + max(vdds_a, 0))*1e6

  * Standby is settled when the two halves of the window agree.
  let settle[k] = 100*abs(late - early)/abs(late)

  * breakdown from the probes: rows is what the restore switches pass to VDDC (cells, row
  * wells and the collapse switches' leak into VDDL), column the rest of VDD beyond the
  * probed blocks
  let vdd_ua[k] = vdd_a*1e6
  let vddl_ua[k] = vddl_a*1e6
  let seq_ua[k] = vdds_a*1e6
  let array_ua[k] = rows_a*1e6
  let rows_ua[k] = rows_a*1e6
  let rowsw_ua[k] = rowsw_a*1e6
  let rowdec_ua[k] = rowdec_a*1e6
  let ctrl_ua[k] = ctrl_a*1e6
  let header_ua[k] = header_a*1e6
  let dout_ua[k] = dout_a*1e6
  let column_ua[k] = (vdd_a - rows_a - rowsw_a - rowdec_a - ctrl_a - header_a - dout_a)*1e6
  let bitlines_ua[k] = bitlines_a*1e6

  * standby state 1 ns before the window's end: row n's cell in column n holds the sweep's
  * data, the sequencer holds row 15's address and the data, PRE_I is high and the other
  * enables low
  let data = 1 - k
  let state_at = to - 1n
  let cells_wrong = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = vdd_v/2
    if $column_schematic = 1
      meas tran level find v(xmac.xcol$bit[1].xcell$bit[1].q) at=$&state_at
    else
      meas tran level find v(xmac.xcol$bit[1].xcell$bit[1]_q) at=$&state_at
    end
    let cells_wrong = cells_wrong + (abs(level - data*vdd_v) gt 0.2*vdd_v)
  end
  let seq_wrong = 0
  foreach output dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
    let level = vdd_v/2
    meas tran level find v($output[1]) at=$&state_at
    let seq_wrong = seq_wrong + (abs(level - data*vdd_v) gt 0.2*vdd_v)
  end
  foreach output pre_i aq0 aq1 aq2 aq3
    let level = vdd_v/2
    meas tran level find v($output[1]) at=$&state_at
    let seq_wrong = seq_wrong + (level lt 0.8*vdd_v)
  end
  foreach output wlen_i wr_i rd_i
    let level = vdd_v/2
    meas tran level find v($output[1]) at=$&state_at
    let seq_wrong = seq_wrong + (level gt 0.2*vdd_v)
  end
  let cell_errors[k] = cells_wrong
  let seq_errors[k] = seq_wrong
  let k = k + 1
end

let standby_ua = vecmax(standby)
let settle_pct = vecmax(settle)
let ones_ua = standby[0]
let zeros_ua = standby[1]
let state_errors = cell_errors[0] + cell_errors[1] + seq_errors[0] + seq_errors[1]
let ones_cell_errors = cell_errors[0]
let zeros_cell_errors = cell_errors[1]
let ones_seq_errors = seq_errors[0]
let zeros_seq_errors = seq_errors[1]
let ones_seq_ua = seq_ua[0]
let zeros_seq_ua = seq_ua[1]
let ones_array_ua = array_ua[0]
let zeros_array_ua = array_ua[1]
let ones_periphery_ua = vdd_ua[0] - array_ua[0]
let zeros_periphery_ua = vdd_ua[1] - array_ua[1]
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
echo "state_errors = $&state_errors"
echo "ones_cell_errors = $&ones_cell_errors"
echo "zeros_cell_errors = $&zeros_cell_errors"
echo "ones_seq_errors = $&ones_seq_errors"
echo "zeros_seq_errors = $&zeros_seq_errors"
echo "ones_array_ua = $&ones_array_ua"
echo "ones_periphery_ua = $&ones_periphery_ua"
echo "ones_seq_ua = $&ones_seq_ua"
echo "zeros_array_ua = $&zeros_array_ua"
echo "zeros_periphery_ua = $&zeros_periphery_ua"
echo "zeros_seq_ua = $&zeros_seq_ua"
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
