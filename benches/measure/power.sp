* power bench figures, after supply_sums.sp: eight cycles after four of warm-up, then the
* energies of single operations
* A measure that fails keeps the value set just before it: 1 W, which fails the power figure.

meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n
let from = t0 + 4*tc
let to = t0 + 12*tc

* each supply as its source delivers it, then clamped so a sinking rail earns no credit
let pvdd = -v(vdd_s)*i(vsup)
let pvddl = -v(vddl_s)*i(vlow)
let avdd = 1
let avddl = 1
meas tran avdd avg pvdd from=$&from to=$&to
meas tran avddl avg pvddl from=$&from to=$&to
let vdd_uw = avdd*1e6
let vddl_uw = avddl*1e6
let power = max(vdd_uw, 0) + max(vddl_uw, 0)
echo "power_uw = $&power"
echo "vdd_uw = $&vdd_uw"
echo "vddl_uw = $&vddl_uw"

* energy of one operation: each supply's integral from a CLK rise to the next, clamped as
* above, averaged over the window's writes (even cycles) and reads (odd cycles); cycles 16 to
* 19 write and read the words that are already there. An integral stops quietly at the end
* of a short run, so a find at each cycle's end fails it instead.
let write_pj = 0
let read_pj = 0
let write_same_pj = 0
let read_same_pj = 0
let k = 4
while k lt 20
  let a = t0 + k*tc
  let b = a + tc
  let ev = 1
  let el = 1
  let reach = -1
  meas tran reach find v(kclk) at=$&b
  meas tran ev integ pvdd from=$&a to=$&b
  meas tran el integ pvddl from=$&a to=$&b
  let e = (max(ev, 0) + max(el, 0))*1e12
  let even = (k - 2*floor(k/2)) eq 0
  let held = k ge 16
  let counted = (k lt 12) + held
  let write_pj = write_pj + e*even*(1 - held)*counted/4
  let read_pj = read_pj + e*(1 - even)*(1 - held)*counted/4
  let write_same_pj = write_same_pj + e*even*held/2
  let read_same_pj = read_same_pj + e*(1 - even)*held/2
  let k = k + 1
end
echo "write_pj = $&write_pj"
echo "read_pj = $&read_pj"
echo "write_same_pj = $&write_same_pj"
echo "read_same_pj = $&read_same_pj"

* blocks at the macro's VDD pin
let pmacro = -v(vdd)*i(vsup)
let pctrl = v(vdd)*i_ctrl
let pheader = v(vdd)*i_header
let prowdec = v(vdd)*i_rowdec
let prowsw = v(vdd)*i_rowsw
let pvddc = v(vdd)*i_vddc
let pdout = v(vdd)*i_dout
let pbitlines = v(vdd)*i_bitlines
meas tran amacro avg pmacro from=$&from to=$&to
meas tran actrl avg pctrl from=$&from to=$&to
meas tran aheader avg pheader from=$&from to=$&to
meas tran arowdec avg prowdec from=$&from to=$&to
meas tran arowsw avg prowsw from=$&from to=$&to
meas tran avddc avg pvddc from=$&from to=$&to
meas tran adout avg pdout from=$&from to=$&to
meas tran abitlines avg pbitlines from=$&from to=$&to

* The column is what VDD gives the macro beyond the probed blocks, so it holds the bitlines
* and anything no probe sees; the sense inverters are the header's. rowsw_vddc_uw carries
* VDDL's clamped share.
let resistors = vdd_uw - amacro*1e6
let ctrl_uw = actrl*1e6
let header_uw = aheader*1e6
let rowdec_uw = arowdec*1e6
let vddc_uw = avddc*1e6
let rowsw_uw = (arowsw + avddc)*1e6 + max(vddl_uw, 0)
let dout_uw = adout*1e6
let column = (amacro - actrl - aheader - arowdec - arowsw - avddc - adout)*1e6
echo "ctrl_uw = $&ctrl_uw"
echo "sense_header_uw = $&header_uw"
echo "rowdec_uw = $&rowdec_uw"
echo "rowsw_vddc_uw = $&rowsw_uw"
echo "vddc_restore_uw = $&vddc_uw"
echo "dout_uw = $&dout_uw"
echo "column_remainder_uw = $&column"
echo "source_resistors_uw = $&resistors"

* the column's own split, only while it is schematic
if $column_schematic = 1
  let bitlines_uw = abitlines*1e6
  let unprobed = column - bitlines_uw
  echo "bitlines_uw = $&bitlines_uw"
  echo "unprobed_uw = $&unprobed"
end
