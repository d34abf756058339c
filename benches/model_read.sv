`timescale 1ns/1ps
// Read access of the real-number model, on the stimulus of the read bench
module model_read;
  localparam real tclk = 10.0;
  localparam real tstart = 5.0;
  localparam real tskew = 0.3;

  logic        clk = 0;
  logic        we = 1;
  logic [3:0]  a = 4'd3;
  logic [15:0] din = 16'h0000;
  wire  [15:0] dout;
  real         vdd = 0.0;
  real         vddl = 0.8;

  seastore dut (.CLK(clk), .WE(we), .A(a), .DIN(din), .DOUT(dout), .VDD(vdd), .VDDL(vddl));

  // supplies
  function automatic real supply_plusarg(string name, real fallback);
    string text;
    real   volts;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!dut.is_number(text) || $sscanf(text, "%f", volts) != 1)
      $fatal(1, "model_read: +%s=%s is not a number", name, text);
    return volts;
  endfunction

  initial begin
    wait (dut.loaded);
    vdd = supply_plusarg("vdd", dut.vdd_v);
    vddl = supply_plusarg("vddl", 0.8);
  end

  // cycles: write row 3 with 0000, row 12 with ffff, then read 3, 12, 3, 12
  initial begin
    #(tstart);
    repeat (6) begin
      clk = 1;
      #(tskew);
      a = ~a;
      #(tclk / 2 - tskew);
      clk = 0;
      #(tclk / 2);
    end
  end

  initial begin
    #(tstart + tskew) din = 16'hffff;
    #(tclk) we = 0;
    din = 16'h0000;
  end

  // first rising DOUT of each bit after cycle 3's CLK rise, first falling after cycle 4's
  real rise_at [16];
  real fall_at [16];

  for (genvar b = 0; b < 16; b++) begin : edges
    logic last = 1'bx;
    always @(dout[b]) begin
      if (last === 1'b0 && dout[b] === 1'b1 && rise_at[b] < 0
          && $realtime >= tstart + 3 * tclk && $realtime <= tstart + 4 * tclk)
        rise_at[b] = $realtime;
      if (last === 1'b1 && dout[b] === 1'b0 && fall_at[b] < 0
          && $realtime >= tstart + 4 * tclk && $realtime <= tstart + 5 * tclk)
        fall_at[b] = $realtime;
      last = dout[b];
    end
  end

  // read errors just before the rises of cycles 3, 4 and 5
  int read_errors = 0;

  task automatic check_word(logic [15:0] expected);
    foreach (expected[b]) if (dout[b] !== expected[b]) read_errors++;
  endtask

  initial begin
    foreach (rise_at[b]) begin
      rise_at[b] = -1.0;
      fall_at[b] = -1.0;
    end
    #(tstart + 3 * tclk - 0.15) check_word(16'h0000);
    #(tclk) check_word(16'hffff);
    #(tclk) check_word(16'h0000);
  end

  // figures
  initial begin
    real rising;
    real falling;
    real access;
    rising = 0.0;
    falling = 0.0;
    #(tstart + 6 * tclk);
    $display("read_errors = %0d", read_errors);
    foreach (rise_at[b]) begin
      if (rise_at[b] < 0) $fatal(1, "model_read: DOUT%0d does not rise in the read of 12", b);
      if (fall_at[b] < 0) $fatal(1, "model_read: DOUT%0d does not fall in the read of 3", b);
      if (rise_at[b] - (tstart + 3 * tclk) > rising) rising = rise_at[b] - (tstart + 3 * tclk);
      if (fall_at[b] - (tstart + 4 * tclk) > falling) falling = fall_at[b] - (tstart + 4 * tclk);
    end
    access = rising > falling ? rising : falling;
    $display("access_ns = %.3f", access);
    $display("rise_ns = %.3f", rising);
    $display("fall_ns = %.3f", falling);
    $display("write_high_limit_ns = %.3f", dut.write_high_limit_ns);
    $display("read_high_limit_ns = %.3f", dut.read_high_limit_ns);
    $display("low_limit_ns = %.3f", dut.low_limit_ns);
    $display("period_limit_ns = %.3f", dut.period_limit_ns);
    $finish;
  end
endmodule
