current_design seq

set period 10.0
create_clock -name clk -period $period [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
# The benches change WE, A and DIN 0.3 ns after CLK rises at the pin, which bounds hold. For
# setup we give the driving logic 2 ns, the stock flow's fifth of the period.
set input_min 0.3
set input_max 2.0
set data_inputs [get_ports {WE A[*] DIN[*]}]
set_input_transition 0.1 [get_ports CLK]
set_input_transition 0.15 $data_inputs
set_input_delay -clock clk -max $input_max $data_inputs
set_input_delay -clock clk -min $input_min $data_inputs

# output cells' inputs
set enable_outputs [get_ports {WR_I RD_I}]
set flop_outputs [get_ports {AQ[*] DQ[*]}]
set_load 0.0025 [get_ports {PRE_I WLEN_I WR_I RD_I}]
set_load 0.0018 $flop_outputs

# delays after the CLK pin's edge that the d_cosim bridges assume (benches/seqio.sp)
set bridge_phase 0.35
set bridge_flop 0.8
set bridge_enable_rise 1.5
set bridge_enable_fall 0.45

# An output that CLK's fall launches is required on the following fall.
proc require_after { ports edge transition delay } {
  set clock_edge [expr { $edge eq "fall" ? "-clock_fall" : "" }]
  set_output_delay -clock clk {*}$clock_edge -$transition -max \
    [expr { $::period - $delay }] -add_delay $ports
}
require_after $flop_outputs rise rise $bridge_flop
require_after $flop_outputs rise fall $bridge_flop
require_after [get_ports PRE_I] rise fall $bridge_phase
require_after [get_ports PRE_I] fall rise $bridge_phase
require_after [get_ports WLEN_I] rise rise $bridge_phase
require_after [get_ports WLEN_I] fall fall $bridge_phase
require_after $enable_outputs rise rise $bridge_enable_rise
require_after $enable_outputs fall fall $bridge_enable_fall
set_output_delay -clock clk -min 0.0 -add_delay [all_outputs]

# The enables fall with CLK at their and3 gates, a delay cell ahead of the late clock, so the
# late clock's fall never reaches the pins.
set_false_path -fall_through [get_pins clock_delay/X] -to $enable_outputs

# The WE flop settles while the late clock still holds both enables low (the data check
# below holds it to that), so its change reaches neither pin as a fall.
set_false_path -from [get_cells write_q*] -fall_to $enable_outputs

# The WE flop has to settle before the late clock opens the enable gates, which is what the
# delay cell is for. We check it at the gates' enable pins against the late clock's rise.
set write_net [get_full_name [get_nets -of_objects \
  [get_pins -of_objects [get_cells write_q*] -filter "direction == output"]]]
set enable_checks 0
foreach late_pin [get_pins -of_objects [get_nets clk_late] -filter "direction == input"] {
  set gate [get_cells -of_objects $late_pin]
  foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if { [get_full_name [get_nets -of_objects $pin]] eq $write_net } {
      set_data_check -rise_from $late_pin -to $pin -setup 0.0
      incr enable_checks
    }
  }
}
if { $enable_checks != 2 } {
  error "expected the WE flop on two gates of the late clock, found $enable_checks"
}
