`timescale 1ns/1ps
// Power-up check of the sequencer in Icarus. CLK starts low with every input unknown, then
// runs with inputs that change 0.3 ns after each rise. The outputs are sampled each 50 ps, and
// we count each unknown phase enable from time zero and each unknown AQ or DQ bit from the first
// rising edge on.
module seq_reset;
  logic        clk = 0;
  logic        we = 1'bx;
  logic [3:0]  a = 4'bx;
  logic [15:0] din = 16'bx;
  wire         pre, wlen, wr, rd;
  wire  [3:0]  aq;
  wire  [15:0] dq;
  int          unknowns = 0;
  int          samples = 0;
  bit          started = 0;

  seq dut (.CLK(clk), .WE(we), .A(a), .DIN(din), .PRE_I(pre), .WLEN_I(wlen), .WR_I(wr),
           .RD_I(rd), .AQ(aq), .DQ(dq));

  always @(posedge clk) started <= 1;

  // sampling
  initial begin
    #0.025;
    forever begin
      samples++;
      if ($isunknown(pre)) unknowns++;
      if ($isunknown(wlen)) unknowns++;
      if ($isunknown(wr)) unknowns++;
      if ($isunknown(rd)) unknowns++;
      if (started) begin
        foreach (aq[i]) if ($isunknown(aq[i])) unknowns++;
        foreach (dq[i]) if ($isunknown(dq[i])) unknowns++;
      end
      #0.05;
    end
  end

  // stimulus: unknown inputs for the first 20 ns, then writes and reads at 100 MHz
  initial begin
    #20;
    repeat (8) begin
      #0.3 we = $urandom_range(1); a = $urandom_range(15); din = $urandom_range(16'hffff);
      #4.7 clk = 1;
      #5   clk = 0;
    end
    #5;
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end
endmodule
