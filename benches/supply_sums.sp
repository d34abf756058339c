* supply probe sums, included in .control after the run of supply_probes.sp

* BSIM4 gives [id] as the channel current's size whichever way it flows, and [vds] as source
* less drain for a PMOS. Every probed device has its source on VDD, so [id] times the sign of
* [vds] is the current drawn from VDD. The sign matters: a drain coupled above VDD sends
* current back, and counting it as drawn put the blocks 10 to 25% high.
let probes_lost = 0
let column_lost = 0

let i_ctrl = 0*time
foreach probe $probes_ctrl
  if length(@m.xmac.$probe[1][id]) > 0
    let i_ctrl = i_ctrl + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
  else
    let probes_lost = probes_lost + 1
    echo missing probe $probe
  end
end

let i_rowdec = 0*time
foreach probe $probes_rowdec
  if length(@m.xmac.$probe[1][id]) > 0
    let i_rowdec = i_rowdec + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
  else
    let probes_lost = probes_lost + 1
    echo missing probe $probe
  end
end

let i_rowsw = 0*time
foreach probe $probes_rowsw
  if length(@m.xmac.$probe[1][id]) > 0
    let i_rowsw = i_rowsw + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
  else
    let probes_lost = probes_lost + 1
    echo missing probe $probe
  end
end

let i_vddc = 0*time
foreach probe $probes_vddc
  if length(@m.xmac.$probe[1][id]) > 0
    let i_vddc = i_vddc + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
  else
    let probes_lost = probes_lost + 1
    echo missing probe $probe
  end
end

let i_dout = 0*time
foreach probe $probes_dout
  if length(@m.xmac.$probe[1][id]) > 0
    let i_dout = i_dout + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
  else
    let probes_lost = probes_lost + 1
    echo missing probe $probe
  end
end

let i_bitlines = 0*time
foreach probe $probes_bitlines
  if length(@m.xmac.$probe[1][id]) > 0
    let i_bitlines = i_bitlines + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
  else
    let column_lost = column_lost + 1
  end
end

let i_sense = 0*time
foreach probe $probes_sense
  if length(@m.xmac.$probe[1][id]) > 0
    let i_sense = i_sense + @m.xmac.$probe[1][id]*((@m.xmac.$probe[1][vds] gt 0) - (@m.xmac.$probe[1][vds] lt 0))
  else
    let column_lost = column_lost + 1
  end
end
