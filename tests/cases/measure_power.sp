stand-in for the power bench: the supplies, a PWL load and probed devices in the macro
* VDD's load is outside until 45 ns (cycle 4) and load from then to the end (cycle 20). Each
* probed PMOS has its source on VDD and an ammeter on its drain. Every block has one device
* drawing from VDD, and ctrl has a second that returns current into VDD from a 2.5 V rail.
* iop adds 20 uA in the writes of cycles 4 to 11 and takes 20 uA in their reads, so the power
* window sees no change, 500 uA from 130 to 160 ns, which no figure counts, and 5 and 15 uA in
* the writes and reads of cycles 16 to 19. Its ammeter joins the sum that the test compares.
.param vdd=1.8 vddl=0.8 load=100u outside=1m vddl_load=10u

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vlow vddl_s 0 {vddl}
rlow vddl_s vddl 2
vhigh high 0 2.5
iload vdd 0 pwl(0 {outside} 44.9n {outside} 45n {load})
ivddl vddl 0 {vddl_load}
iop vdd op pwl(0 0 45n 0 45.01n 20u 55n 20u
+ 55.01n -20u 65n -20u 65.01n 20u 75n 20u
+ 75.01n -20u 85n -20u 85.01n 20u 95n 20u
+ 95.01n -20u 105n -20u 105.01n 20u 115n 20u
+ 115.01n -20u 130n -20u 130.01n 500u 160n 500u 160.01n 0 165n 0
+ 165.01n 5u 175n 5u 175.01n 15u 185n 15u
+ 185.01n 5u 195n 5u 195.01n 15u)
vopmeter op 0 0

.model standin_p pmos level=54
.subckt draws vdd
mp drain 0 vdd vdd standin_p w=0.2u l=1u
vmeter drain 0 0
.ends draws
.subckt returns vdd high
mp drain 0 vdd vdd standin_p w=0.2u l=1u
vmeter high drain 0
.ends returns
.subckt macro vdd high
xctrl1 vdd draws
xctrl2 vdd high returns
xheader vdd draws
xrowdec vdd draws
xrowsw vdd draws
xvddc vdd draws
xdout vdd draws
.ends macro
xmac vdd high macro

vkclk kclk 0 10n
vkstart kstart 0 5n

.tran 0.5n 205n

.control
set probes_ctrl = ( xctrl1.mp xctrl2.mp )
set probes_header = ( xheader.mp )
set probes_rowdec = ( xrowdec.mp )
set probes_rowsw = ( xrowsw.mp )
set probes_vddc = ( xvddc.mp )
set probes_dout = ( xdout.mp )
set probes_bitlines = ( )
foreach probe $probes_ctrl $probes_header $probes_rowdec $probes_rowsw $probes_vddc $probes_dout
  save @m.xmac.$probe[1][id] @m.xmac.$probe[1][vds]
end
save v(vdd_s) v(vddl_s) v(vdd) i(vsup) i(vlow) v(kclk) v(kstart)
save i(vopmeter) i(v.xmac.xctrl1.vmeter) i(v.xmac.xctrl2.vmeter) i(v.xmac.xheader.vmeter)
save i(v.xmac.xrowdec.vmeter) i(v.xmac.xrowsw.vmeter) i(v.xmac.xvddc.vmeter) i(v.xmac.xdout.vmeter)
run
.include $ROOT/benches/supply_sums.sp
.include $ROOT/benches/measure/power.sp

* the same blocks by ammeter, for the test
let meter_ctrl = v(vdd)*(i(v.xmac.xctrl1.vmeter) - i(v.xmac.xctrl2.vmeter))
let meter_all = i(v.xmac.xctrl1.vmeter) - i(v.xmac.xctrl2.vmeter) + i(v.xmac.xheader.vmeter)
let meter_all = meter_all + i(v.xmac.xrowdec.vmeter) + i(v.xmac.xrowsw.vmeter)
let meter_all = meter_all + i(v.xmac.xvddc.vmeter) + i(v.xmac.xdout.vmeter) + i(vopmeter)
let meter_one = v(vdd)*i(v.xmac.xdout.vmeter)
meas tran meter_ctrl_w avg meter_ctrl from=45n to=125n
meas tran meter_one_w avg meter_one from=45n to=125n
meas tran meter_all_a avg meter_all from=45n to=125n
.endc
.end
