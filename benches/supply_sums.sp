* supply probe sums, included in .control after the run of supply_probes.sp

* BSIM4 gives [id] as the channel current's size whichever way it flows, and [vds] as source
* less drain for a PMOS. Every probed device has its source on VDD, so [id] times the sign of
* [vds] is the current drawn from VDD. The sign matters: counting the current that flows back
* into VDD as drawn put every block 10 to 25% high. A probe that the netlist lacks stops the
* run with ngspice's error naming it.

let i_ctrl = 0*time
foreach probe $probes_ctrl
  let i_ctrl = i_ctrl + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
end

let i_header = 0*time
foreach probe $probes_header
  let i_header = i_header + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
end

let i_rowdec = 0*time
foreach probe $probes_rowdec
  let i_rowdec = i_rowdec + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
end

let i_rowsw = 0*time
foreach probe $probes_rowsw
  let i_rowsw = i_rowsw + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
end

let i_vddc = 0*time
foreach probe $probes_vddc
  let i_vddc = i_vddc + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
end

let i_dout = 0*time
foreach probe $probes_dout
  let i_dout = i_dout + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
end

* The column's devices have these names only while it is schematic, which the node
* xmac.xcol0.xwrite.pub shows. The extraction renumbers them, and its share is then left as
* the remainder of VDD.
set column_schematic = "$?&v(xmac.xcol0.xwrite.pub)"
let i_bitlines = 0*time
if $column_schematic = 1
  foreach probe $probes_bitlines
    let i_bitlines = i_bitlines + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
  end
end
