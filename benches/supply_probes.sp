* supply probes for the power and leakage benches, included in .control before the run

* Each word names a kit device with its source on VDD, from xmac down to its inner model. The
* model name carries the flavour, so a device or flavour changed in a cell must change here.

* ctrl, with the sense header
set probes_ctrl = ( )
foreach stage xdc1 xdc2 xdc3 xdc4 xdc5 xdc6 xdc7 xdr1 xdr2 xdr3 xdr4 xdr5 xdr6
  set probes_ctrl = ( $probes_ctrl xctrl.$stage[1].xp.msky130_fd_pr__pfet_01v8 )
end
foreach stage xdw1 xdw2 xdw3 xdw4 xlp1 xlp2 xlp3 xlp4 xlp5 xdt1 xdt2
  set probes_ctrl = ( $probes_ctrl xctrl.$stage[1].xp.msky130_fd_pr__pfet_01v8 )
end
foreach stage xwri xrecwi xweb1 xpb1 xhdr xwlb xclb xleb
  set probes_ctrl = ( $probes_ctrl xctrl.$stage[1].xp.msky130_fd_pr__pfet_01v8 )
end
foreach stage xwlwi xrwlb xweb2 xpb2
  set probes_ctrl = ( $probes_ctrl xctrl.$stage[1].xp.msky130_fd_pr__pfet_01v8_hvt )
end
foreach gate xclp xwlw xrwl
  set probes_ctrl = ( $probes_ctrl xctrl.$gate[1].xpa.msky130_fd_pr__pfet_01v8 )
  set probes_ctrl = ( $probes_ctrl xctrl.$gate[1].xpb.msky130_fd_pr__pfet_01v8 )
end
foreach gate xrec xrecw xwen xlen xpre
  set probes_ctrl = ( $probes_ctrl xctrl.$gate[1].xpa.msky130_fd_pr__pfet_01v8_hvt )
  set probes_ctrl = ( $probes_ctrl xctrl.$gate[1].xpb.msky130_fd_pr__pfet_01v8_hvt )
end
set probes_ctrl = ( $probes_ctrl xctrl.xlen.xpc.msky130_fd_pr__pfet_01v8_hvt )
set probes_ctrl = ( $probes_ctrl xctrl.xpre.xpc.msky130_fd_pr__pfet_01v8_hvt )
foreach gate xfa xfb
  set probes_ctrl = ( $probes_ctrl xctrl.$gate[1].xpa.msky130_fd_pr__pfet_01v8 )
end
set probes_ctrl = ( $probes_ctrl xctrl.xwl.xpa.msky130_fd_pr__pfet_01v8 xctrl.xwl.xpb.msky130_fd_pr__pfet_01v8 )

* The header passes the 16 senses' and the replica's current, which the column's share would
* otherwise hold; it is kept apart as probes_header.
set probes_header = ( )
foreach device xph1 xph2 xph3 xph4
  set probes_header = ( $probes_header xctrl.$device[1].msky130_fd_pr__pfet_01v8_hvt )
end

* rowdec: predecode, then the row gates and drivers
* The predecode's pass gates have their source on WLEN and CLP, so ctrl's drivers carry them.
set probes_rowdec = ( )
foreach bit 0 1 2 3
  set probes_rowdec = ( $probes_rowdec xrowdec.xpa$bit[1].msky130_fd_pr__pfet_01v8_hvt )
  set probes_rowdec = ( $probes_rowdec xrowdec.xppl$bit[1]a.msky130_fd_pr__pfet_01v8_hvt )
  set probes_rowdec = ( $probes_rowdec xrowdec.xppl$bit[1]b.msky130_fd_pr__pfet_01v8_hvt )
  set probes_rowdec = ( $probes_rowdec xrowdec.xpql$bit[1].msky130_fd_pr__pfet_01v8_hvt )
  set probes_rowdec = ( $probes_rowdec xrowdec.xpph$bit[1]a.msky130_fd_pr__pfet_01v8_hvt )
  set probes_rowdec = ( $probes_rowdec xrowdec.xpph$bit[1]b.msky130_fd_pr__pfet_01v8_hvt )
  set probes_rowdec = ( $probes_rowdec xrowdec.xpqh$bit[1].msky130_fd_pr__pfet_01v8_hvt )
end
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach device xpwa xpwb xpsa xpsb
    set probes_rowdec = ( $probes_rowdec xrowdec.xrow$row[1].$device[1].msky130_fd_pr__pfet_01v8 )
  end
  foreach device xpwd xpsd
    set probes_rowdec = ( $probes_rowdec xrowdec.xrow$row[1].$device[1].msky130_fd_pr__pfet_01v8_hvt )
  end
end

* rowsw gates, and the restore switch that feeds VDDC (the row's cells and well)
set probes_rowsw = ( )
set probes_vddc = ( )
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach device xp2 xp4 xp5
    set probes_rowsw = ( $probes_rowsw xrowsw$row[1].$device[1].msky130_fd_pr__pfet_01v8 )
  end
  foreach device xp3 xp6 xp7 xp8
    set probes_rowsw = ( $probes_rowsw xrowsw$row[1].$device[1].msky130_fd_pr__pfet_01v8_hvt )
  end
  set probes_vddc = ( $probes_vddc xrowsw$row[1].xp10.msky130_fd_pr__pfet_01v8 )
end

* output latches and DOUT drivers
set probes_dout = ( )
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach device xp1
    set probes_dout = ( $probes_dout xdout$bit[1].$device[1].msky130_fd_pr__pfet_01v8 )
  end
  foreach device xp2 xp4 xp5 xp7
    set probes_dout = ( $probes_dout xdout$bit[1].$device[1].msky130_fd_pr__pfet_01v8_hvt )
  end
end

* column devices, by these names only while the column is schematic
set probes_bitlines = ( )
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set probes_bitlines = ( $probes_bitlines xcol$bit[1].xpre.xp1.msky130_fd_pr__pfet_01v8 )
  foreach device xp1 xp2 xp3 xp6
    set probes_bitlines = ( $probes_bitlines xcol$bit[1].xwrite.$device[1].msky130_fd_pr__pfet_01v8 )
  end
  set probes_bitlines = ( $probes_bitlines xcol$bit[1].xwrite.xp4.msky130_fd_pr__pfet_01v8_hvt )
end

foreach probe $probes_ctrl $probes_header $probes_rowdec $probes_rowsw $probes_vddc $probes_dout
  save @m.xmac.$probe[1][id] @m.xmac.$probe[1][vds]
end
foreach probe $probes_bitlines
  save @m.xmac.$probe[1][id] @m.xmac.$probe[1][vds]
end
save v(xmac.xcol0.xwrite.pub)
