seastore power: writes and reads alternating at 100 MHz, every DIN and DOUT bit toggling, then with the data held
.include $ROOT/benches/harness.sp

.include $ROOT/benches/power_cycles.sp

.control
.include $ROOT/benches/supply_probes.sp
run
.include $ROOT/benches/supply_sums.sp
.include $ROOT/benches/measure/power.sp
.endc
.end
