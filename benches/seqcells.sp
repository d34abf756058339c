* Sequencer at transistor level: the routed block's kit cells and the output cells, on VDDS
.include $ROOT/build/seq/seq_route.sp
.include $ROOT/benches/seqout.sp
.subckt seqcells CLK WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10
+ DIN11 DIN12 DIN13 DIN14 DIN15 PRE_I WLEN_I WR_I RD_I AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4
+ DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 VDDS VSS

* routed block
Xseq CLK WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12
+ DIN13 DIN14 DIN15 N_PRE_I N_WLEN_I N_WR_I N_RD_I N_AQ0 N_AQ1 N_AQ2 N_AQ3 N_DQ0 N_DQ1 N_DQ2
+ N_DQ3 N_DQ4 N_DQ5 N_DQ6 N_DQ7 N_DQ8 N_DQ9 N_DQ10 N_DQ11 N_DQ12 N_DQ13 N_DQ14 N_DQ15 VDDS VSS
+ seq

* output cells
Xout N_PRE_I N_WLEN_I N_WR_I N_RD_I N_AQ0 N_AQ1 N_AQ2 N_AQ3 N_DQ0 N_DQ1 N_DQ2 N_DQ3 N_DQ4 N_DQ5
+ N_DQ6 N_DQ7 N_DQ8 N_DQ9 N_DQ10 N_DQ11 N_DQ12 N_DQ13 N_DQ14 N_DQ15 PRE_I WLEN_I WR_I RD_I AQ0
+ AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 VDDS VSS
+ seqout

.ends seqcells
