* whole-macro harness with the routed sequencer in kit cells, driven as harness.sp
.include $ROOT/benches/harness_macro.sp
.include $ROOT/benches/seqcells.sp

* sequencer
xseq clk we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ pre_i wlen_i wr_i rd_i aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ vdds 0 seqcells
