* Sequencer in d_cosim behind its input bridges, output delays and kit output cells
.include $ROOT/benches/seqout.sp
.subckt seqio CLK WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10
+ DIN11 DIN12 DIN13 DIN14 DIN15 PRE_I WLEN_I WR_I RD_I AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4
+ DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 VDDS VSS

* input pins and wire, 5 fF each and 10 fF on CLK
Cclk CLK VSS 10f
Cwe WE VSS 5f
Ca0 A0 VSS 5f
Ca1 A1 VSS 5f
Ca2 A2 VSS 5f
Ca3 A3 VSS 5f
Cdin0 DIN0 VSS 5f
Cdin1 DIN1 VSS 5f
Cdin2 DIN2 VSS 5f
Cdin3 DIN3 VSS 5f
Cdin4 DIN4 VSS 5f
Cdin5 DIN5 VSS 5f
Cdin6 DIN6 VSS 5f
Cdin7 DIN7 VSS 5f
Cdin8 DIN8 VSS 5f
Cdin9 DIN9 VSS 5f
Cdin10 DIN10 VSS 5f
Cdin11 DIN11 VSS 5f
Cdin12 DIN12 VSS 5f
Cdin13 DIN13 VSS 5f
Cdin14 DIN14 VSS 5f
Cdin15 DIN15 VSS 5f

* input bridges
* The library takes and returns its vectors most significant bit first, so A3 comes before A0.
.model seq_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
aadc [ CLK WE A3 A2 A1 A0 DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8 DIN7 DIN6 DIN5 DIN4
+ DIN3 DIN2 DIN1 DIN0 ] [ d_clk d_we d_a3 d_a2 d_a1 d_a0 d_din15 d_din14 d_din13 d_din12
+ d_din11 d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 ]
+ seq_adc

* sequencer
.model seq_rtl d_cosim (simulation="$ROOT/build/seq/seq_cosim.so" delay=10p)
aseq [ d_clk d_we d_a3 d_a2 d_a1 d_a0 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9
+ d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 ] [ q_pre_i q_wlen_i q_wr_i
+ q_rd_i q_aq3 q_aq2 q_aq1 q_aq0 q_dq15 q_dq14 q_dq13 q_dq12 q_dq11 q_dq10 q_dq9 q_dq8 q_dq7
+ q_dq6 q_dq5 q_dq4 q_dq3 q_dq2 q_dq1 q_dq0 ] null seq_rtl

* output delays
* Each output carries the routed sequencer's slow-corner delay from the CLK pin to the input of
* its output cell, at every corner, rounded up (seq_flow at ss, -40 C, 1.60 V with a 5% derate:
* PRE_I and WLEN_I 0.273 ns, AQ and DQ 0.752 ns, WR_I and RD_I 1.454 ns rising through the
* dlygate4sd3_1 delay cell and 0.413 ns falling with CLK). The input bridge and the library step
* take 20 ps of each delay.
.model seq_phase d_buffer (rise_delay=330p fall_delay=330p input_load=0)
.model seq_flop d_buffer (rise_delay=780p fall_delay=780p input_load=0)
.model seq_enable d_buffer (rise_delay=1480p fall_delay=430p input_load=0)
abuf_pre_i q_pre_i e_pre_i seq_phase
abuf_wlen_i q_wlen_i e_wlen_i seq_phase
abuf_wr_i q_wr_i e_wr_i seq_enable
abuf_rd_i q_rd_i e_rd_i seq_enable
abuf_aq0 q_aq0 e_aq0 seq_flop
abuf_aq1 q_aq1 e_aq1 seq_flop
abuf_aq2 q_aq2 e_aq2 seq_flop
abuf_aq3 q_aq3 e_aq3 seq_flop
abuf_dq0 q_dq0 e_dq0 seq_flop
abuf_dq1 q_dq1 e_dq1 seq_flop
abuf_dq2 q_dq2 e_dq2 seq_flop
abuf_dq3 q_dq3 e_dq3 seq_flop
abuf_dq4 q_dq4 e_dq4 seq_flop
abuf_dq5 q_dq5 e_dq5 seq_flop
abuf_dq6 q_dq6 e_dq6 seq_flop
abuf_dq7 q_dq7 e_dq7 seq_flop
abuf_dq8 q_dq8 e_dq8 seq_flop
abuf_dq9 q_dq9 e_dq9 seq_flop
abuf_dq10 q_dq10 e_dq10 seq_flop
abuf_dq11 q_dq11 e_dq11 seq_flop
abuf_dq12 q_dq12 e_dq12 seq_flop
abuf_dq13 q_dq13 e_dq13 seq_flop
abuf_dq14 q_dq14 e_dq14 seq_flop
abuf_dq15 q_dq15 e_dq15 seq_flop

* output bridges
.model seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=0
+ t_rise=100p t_fall=100p)
adac [ e_pre_i e_wlen_i e_wr_i e_rd_i e_aq0 e_aq1 e_aq2 e_aq3 e_dq0 e_dq1 e_dq2 e_dq3 e_dq4
+ e_dq5 e_dq6 e_dq7 e_dq8 e_dq9 e_dq10 e_dq11 e_dq12 e_dq13 e_dq14 e_dq15 ] [ n_pre_i
+ n_wlen_i n_wr_i n_rd_i n_aq0 n_aq1 n_aq2 n_aq3 n_dq0 n_dq1 n_dq2 n_dq3 n_dq4 n_dq5 n_dq6
+ n_dq7 n_dq8 n_dq9 n_dq10 n_dq11 n_dq12 n_dq13 n_dq14 n_dq15 ] seq_dac

* output cells
Xout n_pre_i n_wlen_i n_wr_i n_rd_i n_aq0 n_aq1 n_aq2 n_aq3 n_dq0 n_dq1 n_dq2 n_dq3 n_dq4 n_dq5
+ n_dq6 n_dq7 n_dq8 n_dq9 n_dq10 n_dq11 n_dq12 n_dq13 n_dq14 n_dq15 PRE_I WLEN_I WR_I RD_I AQ0
+ AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 VDDS VSS
+ seqout

.ends seqio
