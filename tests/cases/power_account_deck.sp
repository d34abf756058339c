power account case: one ctrl line with a latch on it, a DOUT pin and five ctrl nodes of wire alone
vsup vdd_s 0 1.8
rsup vdd_s vdd 0.5
vin wlen_i 0 pulse(0 1.8 0 0.1n 0.1n 5n 10n)
xmac wlen_i dout0 vdd 0 vddl seastore
cout0 dout0 0 20f
vovlg_nfet_01v8 ovl_nfet_01v8_g 0 0
vovld_nfet_01v8 ovl_nfet_01v8_d 0 pwl(0 0 2n 1.8)
xovl_nfet_01v8 ovl_nfet_01v8_d ovl_nfet_01v8_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
vovl_top ovl_top 0 1.8
vovlg_pfet_01v8 ovl_pfet_01v8_g 0 1.8
vovld_pfet_01v8 ovl_pfet_01v8_d 0 pwl(0 1.8 2n 0)
xovl_pfet_01v8 ovl_pfet_01v8_d ovl_pfet_01v8_g ovl_top ovl_top sky130_fd_pr__pfet_01v8 w=1 l=0.5
.tran 50p 125n
.control
run
.endc
.end
