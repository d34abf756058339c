* run at tt, 1.8 V, 27 C
.include cells.spice
vin in 0 pwl(0 0 1n 0 1.001n 1)
xrc in out rc
.save v(out)
.tran 10p 5n
.control
run
meas tran vtau find v(out) at=2.001n
echo "vtau = $&vtau"
.endc
.end
