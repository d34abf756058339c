// stand-in for the routed sequencer: its ports, a few cells, fill and a tap
module seq (CLK,
    PRE_I,
    RD_I,
    WE,
    WLEN_I,
    WR_I,
    A,
    AQ,
    DIN,
    DQ);
 input CLK;
 output PRE_I;
 output RD_I;
 input WE;
 output WLEN_I;
 output WR_I;
 input [3:0] A;
 output [3:0] AQ;
 input [15:0] DIN;
 output [15:0] DQ;

 wire net1;
 wire write_q;

 sky130_fd_sc_hd__dfxtp_1 \DQ[10]$_DFF_P_  (.D(net1),
    .Q(DQ[10]),
    .CLK(CLK));
 sky130_fd_sc_hd__fill_1 FILLER_0_107 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__and3b_1 _0_ (.A_N(write_q),
    .B(CLK),
    .C(WE),
    .X(RD_I));
 sky130_fd_sc_hd__inv_1 _2_ (.A(CLK),
    .Y(PRE_I));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input6 (.A(DIN[10]),
    .X(net1));
endmodule
