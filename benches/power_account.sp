seastore power account: the power bench's run with every macro node and device charge saved, an analysis deck that no sign-off row reads
* The stimulus is the power bench's own include, so that the run is the same.
.include $ROOT/benches/harness.sp

.include $ROOT/benches/power_cycles.sp

* Overlap fixture. BSIM4's [qg] leaves out the overlap charge, so one W = 1 um device of each
* flavour in the macro has its drain swept across the supply, with the gate held off, while
* the supplies ramp. Its gate current less its intrinsic charge gives the overlap per um.
vovlg_nfet_01v8 ovl_nfet_01v8_g 0 0
vovld_nfet_01v8 ovl_nfet_01v8_d 0 pwl(0 0 2n {vdd})
xovl_nfet_01v8 ovl_nfet_01v8_d ovl_nfet_01v8_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
vovlg_nfet_01v8_lvt ovl_nfet_01v8_lvt_g 0 0
vovld_nfet_01v8_lvt ovl_nfet_01v8_lvt_d 0 pwl(0 0 2n {vdd})
xovl_nfet_01v8_lvt ovl_nfet_01v8_lvt_d ovl_nfet_01v8_lvt_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
vovl_top ovl_top 0 {vdd}
vovlg_pfet_01v8 ovl_pfet_01v8_g 0 {vdd}
vovld_pfet_01v8 ovl_pfet_01v8_d 0 pwl(0 {vdd} 2n 0)
xovl_pfet_01v8 ovl_pfet_01v8_d ovl_pfet_01v8_g ovl_top ovl_top sky130_fd_pr__pfet_01v8 w=1 l=0.5
vovlg_pfet_01v8_hvt ovl_pfet_01v8_hvt_g 0 {vdd}
vovld_pfet_01v8_hvt ovl_pfet_01v8_hvt_d 0 pwl(0 {vdd} 2n 0)
xovl_pfet_01v8_hvt ovl_pfet_01v8_hvt_d ovl_pfet_01v8_hvt_g ovl_top ovl_top sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5
vovlg_pfet_01v8_lvt ovl_pfet_01v8_lvt_g 0 {vdd}
vovld_pfet_01v8_lvt ovl_pfet_01v8_lvt_d 0 pwl(0 {vdd} 2n 0)
xovl_pfet_01v8_lvt ovl_pfet_01v8_lvt_d ovl_pfet_01v8_lvt_g ovl_top ovl_top sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5

.control
* The macro's device names come from the cells that the sign-off wrote beside this deck (the
* extracted column renumbers its devices), so the script lists the vectors before the run.
* ngspice drops words past about a thousand on one line, so they come in 20 lists.
shell python3 $ROOT/benches/power_account.py saves --out account_vectors.cmd run.sp cells.spice
source account_vectors.cmd
save $account_vectors_0
save $account_vectors_1
save $account_vectors_2
save $account_vectors_3
save $account_vectors_4
save $account_vectors_5
save $account_vectors_6
save $account_vectors_7
save $account_vectors_8
save $account_vectors_9
save $account_vectors_10
save $account_vectors_11
save $account_vectors_12
save $account_vectors_13
save $account_vectors_14
save $account_vectors_15
save $account_vectors_16
save $account_vectors_17
save $account_vectors_18
save $account_vectors_19
.include $ROOT/benches/supply_probes.sp
run
write account_0.raw $account_vectors_0
write account_1.raw $account_vectors_1
write account_2.raw $account_vectors_2
write account_3.raw $account_vectors_3
write account_4.raw $account_vectors_4
write account_5.raw $account_vectors_5
write account_6.raw $account_vectors_6
write account_7.raw $account_vectors_7
write account_8.raw $account_vectors_8
write account_9.raw $account_vectors_9
write account_10.raw $account_vectors_10
write account_11.raw $account_vectors_11
write account_12.raw $account_vectors_12
write account_13.raw $account_vectors_13
write account_14.raw $account_vectors_14
write account_15.raw $account_vectors_15
write account_16.raw $account_vectors_16
write account_17.raw $account_vectors_17
write account_18.raw $account_vectors_18
write account_19.raw $account_vectors_19
.include $ROOT/benches/supply_sums.sp
.include $ROOT/benches/measure/power.sp
.endc
.end
