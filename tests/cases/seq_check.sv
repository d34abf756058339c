`timescale 1ns/1ps
// Self-checking run of the sequencer: a write, a read and inputs that move 0.3 ns after each
// rising edge. The outputs are sampled each 0.1 ns. The phase enables must be known from time
// zero, and AQ and DQ from the first rising edge on.
module seq_check;
  logic        clk = 0;
  logic        we = 1'bx;
  logic [3:0]  a = 4'bx;
  logic [15:0] din = 16'bx;
  wire         pre, wlen, wr, rd;
  wire  [3:0]  aq;
  wire  [15:0] dq;
  int          failures = 0;
  int          checks = 0;
  bit          started = 0;

  seq dut (.CLK(clk), .WE(we), .A(a), .DIN(din), .PRE_I(pre), .WLEN_I(wlen), .WR_I(wr),
           .RD_I(rd), .AQ(aq), .DQ(dq));

  task automatic check_value(input string what, input logic [31:0] got, input logic [31:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("fail at %0t: %s is %h, expected %h", $time, what, got, want);
    end
  endtask

  // unknowns and phase enables, sampled throughout
  always @(posedge clk) started <= 1;
  initial begin
    #0.05;
    repeat (300) begin
      #0.1;
      checks++;
      if ((^{pre, wlen, wr, rd}) === 1'bx) begin
        failures++;
        $display("fail at %0t: unknown phase enable", $time);
      end
      if (started) begin
        checks++;
        if ((^{aq, dq}) === 1'bx) begin
          failures++;
          $display("fail at %0t: unknown AQ or DQ", $time);
        end
      end
      if (clk == 0) begin
        check_value("PRE_I while CLK low", pre, 1);
        check_value("WR_I while CLK low", wr, 0);
        check_value("RD_I while CLK low", rd, 0);
      end else begin
        check_value("WLEN_I while CLK high", wlen, 1);
        check_value("PRE_I while CLK high", pre, 0);
      end
    end
  end

  // write of a5c3 to row 5, then a read of row 3
  initial begin
    #5   we = 1; a = 4'h5; din = 16'ha5c3;
    #5   clk = 1;
    #0.3 we = 0; a = 4'h3; din = 16'h3c5a;
    #0.5 check_value("WR_I in a write", wr, 1);
         check_value("RD_I in a write", rd, 0);
         check_value("AQ held", aq, 4'h5);
         check_value("DQ held", dq, 16'ha5c3);
    #4.2 clk = 0;
    #5   clk = 1;
    #0.3 we = 1'bx; a = 4'bx; din = 16'bx;
    #0.5 check_value("RD_I in a read", rd, 1);
         check_value("WR_I in a read", wr, 0);
         check_value("AQ of the read", aq, 4'h3);
         check_value("DQ of the read", dq, 16'h3c5a);
    #4.2 clk = 0;
    #10;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
