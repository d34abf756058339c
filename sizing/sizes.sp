* sizes of the sweep's cells, set again per run by the sweep
* 5T, summed W times L 1.053 um2 as the 6T's
.param p1w=0.64 p1l=0.18 p2w=1.5 p2l=0.18 n2w=0.42 n2l=0.5 n3w=1.2 n3l=0.25 n1w=1.05 n1l=0.15
* 6T
.param pw=0.42 pl=0.15 nw=2.59 nl=0.15 aw=0.42 al=0.18
