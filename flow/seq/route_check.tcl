# DRC markers, antennas and the delay cell of the routed seq, for flow/seq_figures.py
read_db $::env(SEQ_RESULTS)/6_final.odb
set block [ord::get_db_block]
set report [open $::env(SEQ_REPORT) w]

puts $report "== route"
set markers 0
foreach category [$block getMarkerCategories] {
  incr markers [$category getMarkerCount]
}
puts $report "drc_markers $markers"

set antenna_nets [check_antennas -report_file $::env(SEQ_ANTENNA_REPORT)]
puts $report "antenna_nets $antenna_nets"

# delay cell, kept and on the supplies
set cell [$block findInst clock_delay]
if { $cell eq "NULL" } {
  error "the delay cell clock_delay is not in the routed design"
}
set master [[$cell getMaster] getName]
if { $master ne "sky130_fd_sc_hd__dlygate4sd3_1" } {
  error "the delay cell clock_delay became $master"
}
foreach supply {VPWR VGND VPB VNB} {
  if { [[$cell findITerm $supply] getNet] eq "NULL" } {
    error "the delay cell's $supply is not connected"
  }
}
puts $report "delay_cell $master"

# The kit's deck flags conb_1 beside some cells (npc.2) unless it is padded at every
# legalisation, which this flow does not do, since seq needs no tie cells.
foreach cell [$block getInsts] {
  if { [[$cell getMaster] getName] eq "sky130_fd_sc_hd__conb_1" } {
    error "tie cell [$cell getName] needs placement padding"
  }
}

close $report
