# One corner of the routed seq in OpenSTA, as sections for flow/seq_figures.py
read_liberty $::env(SEQ_LIB)
read_verilog $::env(SEQ_RESULTS)/6_final.v
link_design seq
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(SEQ_REPORT) w]

proc section { name } {
  puts $::report "== $name"
}

# OpenSTA's own capture (with_output_to_variable) swallows errors, so we redirect by hand.
proc capture { command } {
  sta::redirect_string_begin
  set failed [catch { uplevel 1 $command } message]
  set text [sta::redirect_string_end]
  if { $failed } {
    error $message
  }
  puts $::report $text
}

proc endpoints { delay args } {
  capture [list report_checks -path_delay $delay -format end -group_path_count 10000 \
    -digits 3 {*}$args]
}

section constraints
puts $report "period $period"
puts $report "input_max $input_max"
puts $report "input_min $input_min"
puts $report "bridge_pre_wlen $bridge_phase"
puts $report "bridge_aq_dq $bridge_flop"
puts $report "bridge_wr_rd_rise $bridge_enable_rise"
puts $report "bridge_wr_rd_fall $bridge_enable_fall"

section check_setup
capture { check_setup -verbose }

section setup
endpoints max
section hold
endpoints min

foreach {name ports} {a {A[*]} we WE din {DIN[*]}} {
  section setup_$name
  endpoints max -from [get_ports $ports]
  section hold_$name
  endpoints min -from [get_ports $ports]
}

section pre_wlen
endpoints max -to [get_ports {PRE_I WLEN_I}]
section aq_dq
endpoints max -to [get_ports {AQ[*] DQ[*]}]
section wr_rd_rise
endpoints max -rise_to [get_ports {WR_I RD_I}]
section wr_rd_fall
endpoints max -fall_to [get_ports {WR_I RD_I}]

section drv
capture { report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3 }

close $report
