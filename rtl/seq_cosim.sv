// Sequencer with one input and one output vector for d_cosim
module seq_cosim (
  // in = {CLK, WE, A[3:0], DIN[15:0]}, out = {PRE_I, WLEN_I, WR_I, RD_I, AQ[3:0], DQ[15:0]}
  input  logic [21:0] in,
  output logic [23:0] out
);

  seq core (
    .CLK(in[21]),
    .WE(in[20]),
    .A(in[19:16]),
    .DIN(in[15:0]),
    .PRE_I(out[23]),
    .WLEN_I(out[22]),
    .WR_I(out[21]),
    .RD_I(out[20]),
    .AQ(out[19:16]),
    .DQ(out[15:0])
  );

endmodule
