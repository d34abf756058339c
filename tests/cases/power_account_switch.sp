power account check: a node charged by a PMOS alone and emptied by an NMOS alone, on the kit's devices
* No current crosses from VDD to ground, so all that VDD delivers charges the node, and the
* account's remainder must vanish. The node's loads have every kind of device charge: gates of
* both flavours, drains with junctions and overlap, a PMOS gate with its source on VDD.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.option seed=1 klu
.temp 27
.param vdd=1.8
.include cells.spice

vsup vdd 0 {vdd}
vkclk kclk 0 10n
vkstart kstart 0 5n
vkvdd kvdd 0 {vdd}
vpu pu 0 pulse({vdd} 0 5n 50p 50p 4n 10n)
vpd pd 0 pulse(0 {vdd} 10n 50p 50p 4n 10n)
vgs gs 0 0
xmac pu pd gs vdd 0 seastore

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

.tran 10p 125n 0 50p
