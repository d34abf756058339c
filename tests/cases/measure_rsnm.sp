* stand-in for the rsnm bench: the forced halves' nodes as piecewise-linear functions of c
* Each first half reads 0 V on Q and QB and each second half s(c) on both, so a lobe's square
* side is s(c). s rises to low at -0.6 V, falls through 0 at meta to -high at peak, and returns
* to 0 at both ends of the sweep.
.param vdd=1.8
.param low5=0.3 high5=0.25 meta5=0 peak5=0.6
.param low6=0.5 high6=0.6 meta6=0 peak6=0.6

vsweep u 0 0
ec c 0 u 0 {vdd}

.subckt flat
vq q 0 0
vqb qb 0 0
.ends flat
.subckt lobes c low=0.3 high=0.25 meta=0 peak=0.6
bq q 0 v = pwl(v(c), -1.8, 0, -0.6, {low}, {meta}, 0, {peak}, {-high}, 1.8, 0)
bqb qb 0 v = v(q)
.ends lobes

x51 flat
x52 c lobes low={low5} high={high5} meta={meta5} peak={peak5}
x61 flat
x62 c lobes low={low6} high={high6} meta={meta6} peak={peak6}

.dc vsweep -1 1 0.001

.control
run
.include $ROOT/benches/measure/rsnm.sp
.endc
.end
