// The sequencer captures the address, write enable and data at the rising edge of CLK and holds
// them for the whole cycle, so nothing that reaches the array moves while a wordline or write
// driver is on. Precharge is enabled while CLK is low and the wordlines while it is high. The
// write and read enables come from a delayed copy of CLK that rises only after the WE flop has
// settled, and they are gated with CLK itself, so they are low whenever CLK is low.
module seq (
  input  logic        CLK,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] DIN,
  output logic        PRE_I,
  output logic        WLEN_I,
  output logic        WR_I,
  output logic        RD_I,
  output logic [3:0]  AQ,
  output logic [15:0] DQ
);

  // Every flop is four-state, as in the netlist, and is unknown until the first rising edge of
  // CLK loads it, which is this sequencer's reset. The enables are gated with CLK, so they are
  // known from power-up while CLK is low.
  logic        write_q;
  logic [3:0]  address_q;
  logic [15:0] data_q;
  logic        clk_late;

  // input flops
  always_ff @(posedge CLK) begin
    write_q   <= WE;
    address_q <= A;
    data_q    <= DIN;
  end

  assign AQ = address_q;
  assign DQ = data_q;

  // A kit delay cell outlasts the WE flop's clock-to-Q by at least half again at every corner,
  // while simulation needs no delay because its flops settle in zero time.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlygate4sd3_1 clock_delay (
    .A(CLK),
    .X(clk_late)
  );
`else
  assign clk_late = CLK;
`endif

  // phase enables
  assign PRE_I  = ~CLK;
  assign WLEN_I = CLK;
  assign WR_I   = CLK & clk_late & write_q;
  assign RD_I   = CLK & clk_late & ~write_q;

endmodule
