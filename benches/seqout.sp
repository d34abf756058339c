* The sequencer's output cells: kit buffers that drive the phase enables, the address and the
* data onto the macro's lines from the sequencer's own supply. seqio drives their inputs from
* the sequencer; the row-slice benches drive them from sources timed like the sequencer.
.subckt seqout N_PRE_I N_WLEN_I N_WR_I N_RD_I N_AQ0 N_AQ1 N_AQ2 N_AQ3 N_DQ0 N_DQ1 N_DQ2 N_DQ3
+ N_DQ4 N_DQ5 N_DQ6 N_DQ7 N_DQ8 N_DQ9 N_DQ10 N_DQ11 N_DQ12 N_DQ13 N_DQ14 N_DQ15 PRE_I WLEN_I
+ WR_I RD_I AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14
+ DQ15 VDDS VSS
Xout_pre_i N_PRE_I VSS VSS VDDS VDDS PRE_I sky130_fd_sc_hd__buf_4
Xout_wlen_i N_WLEN_I VSS VSS VDDS VDDS WLEN_I sky130_fd_sc_hd__buf_4
Xout_wr_i N_WR_I VSS VSS VDDS VDDS WR_I sky130_fd_sc_hd__buf_4
Xout_rd_i N_RD_I VSS VSS VDDS VDDS RD_I sky130_fd_sc_hd__buf_4
Xout_aq0 N_AQ0 VSS VSS VDDS VDDS AQ0 sky130_fd_sc_hd__buf_2
Xout_aq1 N_AQ1 VSS VSS VDDS VDDS AQ1 sky130_fd_sc_hd__buf_2
Xout_aq2 N_AQ2 VSS VSS VDDS VDDS AQ2 sky130_fd_sc_hd__buf_2
Xout_aq3 N_AQ3 VSS VSS VDDS VDDS AQ3 sky130_fd_sc_hd__buf_2
Xout_dq0 N_DQ0 VSS VSS VDDS VDDS DQ0 sky130_fd_sc_hd__buf_2
Xout_dq1 N_DQ1 VSS VSS VDDS VDDS DQ1 sky130_fd_sc_hd__buf_2
Xout_dq2 N_DQ2 VSS VSS VDDS VDDS DQ2 sky130_fd_sc_hd__buf_2
Xout_dq3 N_DQ3 VSS VSS VDDS VDDS DQ3 sky130_fd_sc_hd__buf_2
Xout_dq4 N_DQ4 VSS VSS VDDS VDDS DQ4 sky130_fd_sc_hd__buf_2
Xout_dq5 N_DQ5 VSS VSS VDDS VDDS DQ5 sky130_fd_sc_hd__buf_2
Xout_dq6 N_DQ6 VSS VSS VDDS VDDS DQ6 sky130_fd_sc_hd__buf_2
Xout_dq7 N_DQ7 VSS VSS VDDS VDDS DQ7 sky130_fd_sc_hd__buf_2
Xout_dq8 N_DQ8 VSS VSS VDDS VDDS DQ8 sky130_fd_sc_hd__buf_2
Xout_dq9 N_DQ9 VSS VSS VDDS VDDS DQ9 sky130_fd_sc_hd__buf_2
Xout_dq10 N_DQ10 VSS VSS VDDS VDDS DQ10 sky130_fd_sc_hd__buf_2
Xout_dq11 N_DQ11 VSS VSS VDDS VDDS DQ11 sky130_fd_sc_hd__buf_2
Xout_dq12 N_DQ12 VSS VSS VDDS VDDS DQ12 sky130_fd_sc_hd__buf_2
Xout_dq13 N_DQ13 VSS VSS VDDS VDDS DQ13 sky130_fd_sc_hd__buf_2
Xout_dq14 N_DQ14 VSS VSS VDDS VDDS DQ14 sky130_fd_sc_hd__buf_2
Xout_dq15 N_DQ15 VSS VSS VDDS VDDS DQ15 sky130_fd_sc_hd__buf_2

.ends seqout
