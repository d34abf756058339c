* run at ss, 1.62 V, -40 C, res high, cap high
.include cells.spice
vclk clk 0 pulse(0 1.62 1n 0.1n 0.1n 4.9n 10n)
rload clk out 1k
cload out 0 1p
.save v(clk)
.save v(xcol.xcell5_q) v(xcol.xcell5_qb)
.tran 10p 20n
.control
run
meas tran edge when v(out)=0.81 rise=1
echo "edge_ns = $&edge"
.endc
.end
