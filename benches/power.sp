seastore power: writes and reads alternating at 100 MHz, every DIN and DOUT bit toggling
.include $ROOT/benches/harness.sp

.param tclk=10n
.param tstart=5n
.param tskew=0.3n
.param tedge=0.1n

* cycles repeat by four: write row 0 with 5555, read it, write row 15 with aaaa, read it
vclk clk_s 0 pulse(0 {vdd} {tstart - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
vwe we_s 0 pulse({vdd} 0 {tstart + tskew} {tedge} {tedge} {tclk - tedge} {2*tclk})
vadr adr_s 0 pulse(0 {vdd} {tstart + tclk + tskew} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
vodd odd_s 0 pulse(0 {vdd} {tstart + tclk + tskew} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
veven even_s 0 pulse({vdd} 0 {tstart + tclk + tskew} {tedge} {tedge} {2*tclk - tedge} {4*tclk})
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

.tran 50p {tstart + 12*tclk} 0 0.5n

.control
.include $ROOT/benches/supply_probes.sp
run
.include $ROOT/benches/supply_sums.sp
meas tran tc find v(kclk) at=1n
meas tran t0 find v(kstart) at=1n

* eight cycles after four of warm-up
let from = t0 + 4*tc
let to = t0 + 12*tc

* each supply as its source delivers it, then clamped so a sinking rail earns no credit
let pvdd = -v(vdd_s)*i(vsup)
let pvddl = -v(vddl_s)*i(vlow)
meas tran avdd avg pvdd from=$&from to=$&to
meas tran avddl avg pvddl from=$&from to=$&to
let vdd_uw = avdd*1e6
let vddl_uw = avddl*1e6
let vdd_paid = vdd_uw
let vddl_paid = vddl_uw
if vdd_paid < 0
  let vdd_paid = 0
end
if vddl_paid < 0
  let vddl_paid = 0
end
let power = vdd_paid + vddl_paid
echo "power_uw = $&power"
echo "vdd_uw = $&vdd_uw"
echo "vddl_uw = $&vddl_uw"

* blocks at the macro's VDD pin
let pmacro = -v(vdd)*i(vsup)
let pctrl = v(vdd)*i_ctrl
let prowdec = v(vdd)*i_rowdec
let prowsw = v(vdd)*i_rowsw
let pvddc = v(vdd)*i_vddc
let pdout = v(vdd)*i_dout
let pbitlines = v(vdd)*i_bitlines
let psense = v(vdd)*i_sense
meas tran amacro avg pmacro from=$&from to=$&to
meas tran actrl avg pctrl from=$&from to=$&to
meas tran arowdec avg prowdec from=$&from to=$&to
meas tran arowsw avg prowsw from=$&from to=$&to
meas tran avddc avg pvddc from=$&from to=$&to
meas tran adout avg pdout from=$&from to=$&to
meas tran abitlines avg pbitlines from=$&from to=$&to
meas tran asense avg psense from=$&from to=$&to

* The column is what VDD gives the macro beyond the probed blocks, so it holds the bitlines,
* the sense and anything no probe sees. rowsw_vddc_uw carries VDDL's clamped share.
let resistors = vdd_uw - amacro*1e6
let ctrl_uw = actrl*1e6
let rowdec_uw = arowdec*1e6
let vddc_uw = avddc*1e6
let rowsw_uw = (arowsw + avddc)*1e6 + vddl_paid
let dout_uw = adout*1e6
let column = (amacro - actrl - arowdec - arowsw - avddc - adout)*1e6
echo "ctrl_uw = $&ctrl_uw"
echo "rowdec_uw = $&rowdec_uw"
echo "rowsw_vddc_uw = $&rowsw_uw"
echo "vddc_restore_uw = $&vddc_uw"
echo "dout_uw = $&dout_uw"
echo "column_remainder_uw = $&column"
echo "source_resistors_uw = $&resistors"

* the column's own split, only while it is schematic
if $column_schematic = 1
  let bitlines_uw = abitlines*1e6
  let sense_uw = asense*1e6
  let unprobed = column - bitlines_uw - sense_uw
  echo "bitlines_uw = $&bitlines_uw"
  echo "sense_uw = $&sense_uw"
  echo "unprobed_uw = $&unprobed"
end
.endc
.end
