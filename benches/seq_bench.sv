`timescale 1ns/1ps
// Self-checking bench of the macro's model and the sequencer RTL inside it
module seq_bench;
  localparam real tclk = 10.0;
  localparam real tskew = 0.3;
  localparam real supply_lead = 2.0;
  localparam real margin = 0.005;
  localparam real vdd_nominal = 1.8;
  localparam real vddl_nominal = 0.8;

  logic        clk = 0;
  logic        we = 1'bx;
  logic [3:0]  a = 4'bx;
  logic [15:0] din = 16'bx;
  wire  [15:0] dout;
  real         vdd = vdd_nominal;
  real         vddl = vddl_nominal;

  seastore dut (.CLK(clk), .WE(we), .A(a), .DIN(din), .DOUT(dout), .VDD(vdd), .VDDL(vddl));

  int failures = 0;
  int checks = 0;
  int seed = 20261;

  task automatic check(string what, logic [15:0] got, logic [15:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20) $display("fail at %.3f ns: %s is %h, expected %h", $realtime, what, got, want);
    end
  endtask

  // the cycle under way, set before each CLK rise
  logic        cycle_write;
  logic [3:0]  cycle_row;
  logic [15:0] cycle_data;
  real         cycle_high;
  real         cycle_period;
  real         cycle_vdd;
  real         cycle_vddl;
  real         next_wait = tclk;

  // One cycle from the previous rise, which is next_wait earlier: inputs at input_at, supplies
  // supply_lead before the rise. The cycle's own period sets when the next one starts.
  task automatic run_cycle(input logic write, input logic [3:0] row, input logic [15:0] data,
                           input real input_at = tskew, input real high = tclk / 2,
                           input real vddl_level = vddl_nominal,
                           input real vdd_level = vdd_nominal, input real period = tclk);
    real length;
    length = next_wait;
    if (input_at <= length - supply_lead) begin
      #(input_at);
      we = write;
      a = row;
      din = data;
      #(length - supply_lead - input_at);
      vdd = vdd_level;
      vddl = vddl_level;
      #(supply_lead);
    end else begin
      #(length - supply_lead);
      vdd = vdd_level;
      vddl = vddl_level;
      #(input_at - length + supply_lead);
      we = write;
      a = row;
      din = data;
      #(length - input_at);
    end

    cycle_write = write;
    cycle_row = row;
    cycle_data = data;
    cycle_high = high;
    cycle_period = period;
    cycle_vdd = vdd_level;
    cycle_vddl = vddl_level;
    next_wait = period;
    clk = 1;
  endtask

  always @(posedge clk) begin
    #(cycle_high);
    clk = 0;
  end

  task automatic write_word(input logic [3:0] row, input logic [15:0] data, input real input_at = tskew);
    run_cycle(1, row, data, input_at);
  endtask

  task automatic read_word(input logic [3:0] row, input real input_at = tskew);
    run_cycle(0, row, $random(seed), input_at);
  endtask

  // expected array and DOUT
  logic [15:0] expected [16];
  logic [15:0] expected_dout = 'x;
  real         access_rise_ns;
  real         access_fall_ns;

  initial foreach (expected[i]) expected[i] = 'x;

  function automatic bit in_range(real volts);
    return volts >= 1.62 && volts <= 1.98;
  endfunction

  // DOUT changes a cycle, counted while VDD is in range
  int          changes [16];
  logic [15:0] dout_seen = 'x;

  always @(dout) begin
    foreach (changes[b]) if (dout[b] !== dout_seen[b] && in_range(vdd)) changes[b]++;
    dout_seen = dout;
  end

  function automatic logic [15:0] dout_at(real since_rise, logic [15:0] old_word, logic [15:0] new_word);
    logic [15:0] word;
    real         delay;
    word = old_word;
    foreach (word[b]) begin
      if (new_word[b] === 1'b1) delay = access_rise_ns;
      else if (new_word[b] === 1'b0) delay = access_fall_ns;
      else delay = access_rise_ns < access_fall_ns ? access_rise_ns : access_fall_ns;
      if (since_rise >= delay) word[b] = new_word[b];
    end
    return word;
  endfunction

  task automatic wait_until(real moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  // clock history
  real         last_rise = -1.0;
  real         last_fall = -1.0;
  logic        last_write = 0;
  logic [3:0]  last_row;

  always @(negedge clk) last_fall = $realtime;

  // checks of one cycle, from its CLK rise to just before the next
  task automatic check_cycle();
    logic        write;
    logic [3:0]  row;
    logic [15:0] data;
    logic [15:0] old_word;
    logic [15:0] new_word;
    real         high;
    real         period;
    real         rise;
    real         times [4];
    bit          supply_ok;
    bit          early;
    bit          spoilt;

    write = cycle_write;
    row = cycle_row;
    data = cycle_data;
    high = cycle_high;
    period = cycle_period;
    rise = $realtime;
    supply_ok = in_range(cycle_vdd);
    old_word = expected_dout;
    foreach (changes[b]) changes[b] = 0;

    // A cycle that starts too soon after the last rise or fall spoils itself and the write
    // before it.
    early = last_rise >= 0 && (rise - last_rise < dut.period_limit_ns
                               || rise - last_fall < dut.low_limit_ns);
    if (early && last_write) expected[last_row] = 'x;
    last_rise = rise;
    last_write = write;
    last_row = row;

    if (write) begin
      spoilt = early || high < dut.write_high_limit_ns || !(cycle_vddl <= dut.vddl_max_v);
      expected[row] = supply_ok && !spoilt ? data : 'x;
      new_word = supply_ok ? old_word : 'x;
    end else begin
      spoilt = early || high < dut.read_high_limit_ns;
      new_word = supply_ok && !spoilt ? expected[row] : 'x;
    end

    // sequencer outputs in the high phase
    #0.5;
    check("WR_I", dut.WR_I, write);
    check("RD_I", dut.RD_I, !write);
    check("PRE_I while CLK high", dut.PRE_I, 0);
    check("WLEN_I while CLK high", dut.WLEN_I, 1);
    check("AQ", dut.AQ, row);
    check("DQ", dut.DQ, data);

    // DOUT just before and after each edge's access time
    if (!write && supply_ok && !spoilt) begin
      times = '{access_fall_ns - margin, access_fall_ns + margin,
                access_rise_ns - margin, access_rise_ns + margin};
      if (access_rise_ns < access_fall_ns)
        times = '{access_rise_ns - margin, access_rise_ns + margin,
                  access_fall_ns - margin, access_fall_ns + margin};
      foreach (times[i]) begin
        wait_until(rise + times[i]);
        check($sformatf("DOUT %.3f ns after CLK in a read of row %0d", times[i], row), dout,
              dout_at(times[i], old_word, new_word));
      end
    end else begin
      wait_until(rise + access_rise_ns + margin);
      if (write || !supply_ok)
        check(write ? "DOUT held through a write" : "DOUT with VDD out of range", dout, new_word);
    end

    // held through the high phase, then the low phase
    wait_until(rise + high - 0.1);
    check("AQ before CLK falls", dut.AQ, row);
    check("DQ before CLK falls", dut.DQ, data);
    if (high + 0.5 < period - supply_lead - 0.1) begin
      wait_until(rise + high + 0.5);
      check("WR_I while CLK low", dut.WR_I, 0);
      check("RD_I while CLK low", dut.RD_I, 0);
      check("PRE_I while CLK low", dut.PRE_I, 1);
      check("WLEN_I while CLK low", dut.WLEN_I, 0);
    end

    // At most one DOUT change a read, none in a write, and a spoilt read may show the word
    // before CLK falls. The next cycle may move VDD from here on.
    wait_until(rise + period - supply_lead - 0.1);
    check("DOUT at the end of the cycle", dout, new_word);
    foreach (changes[b]) begin
      checks++;
      if (changes[b] > (write ? 0 : spoilt ? 2 : 1)) begin
        failures++;
        if (failures <= 20)
          $display("fail at %.3f ns: DOUT%0d changed %0d times in a %s", $realtime, b,
                   changes[b], write ? "write" : "read");
      end
    end
    expected_dout = new_word;
  endtask

  always @(posedge clk) check_cycle();

  // patterns
  logic [15:0] pattern [16];

  task automatic write_and_read_pattern();
    foreach (pattern[i]) write_word(i, pattern[i]);
    foreach (pattern[i]) read_word(i);
  endtask

  initial begin
    wait (dut.loaded);
    access_rise_ns = (dut.clk_len_ns > dut.clk_wl_ns + dut.wl_so_ns ? dut.clk_len_ns
                      : dut.clk_wl_ns + dut.wl_so_ns) + dut.dout_rise_ns;
    access_fall_ns = (dut.clk_len_ns > dut.clk_wl_ns + dut.wl_so_ns ? dut.clk_len_ns
                      : dut.clk_wl_ns + dut.wl_so_ns) + dut.dout_fall_ns;

    // words never written read unknown
    read_word(9);
    write_word(2, 16'h1234);
    read_word(2);
    read_word(9);

    // directed writes and reads
    write_word(0, 16'hffff);
    write_word(15, 16'h0000);
    write_word(1, 16'h8001);
    read_word(0);
    read_word(15);
    read_word(1);
    read_word(0);

    // inputs that change late in the low phase, 1 ns before the rise
    write_word(4, 16'h4c4c, tclk - 1.0);
    write_word(6, 16'hb3b3, tclk - 1.0);
    read_word(4, tclk - 1.0);
    read_word(6, tclk - 1.0);

    // back-to-back writes to one row
    write_word(5, 16'haaaa);
    write_word(5, 16'h5555);
    write_word(5, 16'h0ff0, tclk - 1.0);
    read_word(5);
    write_word(5, 16'hffff);
    read_word(5);
    write_word(5, 16'h0000);
    write_word(5, 16'h0000);
    read_word(5);

    // checkerboard and its inverse
    foreach (pattern[i]) pattern[i] = i[0] ? 16'haaaa : 16'h5555;
    write_and_read_pattern();
    foreach (pattern[i]) pattern[i] = ~pattern[i];
    write_and_read_pattern();

    // walking ones
    foreach (pattern[i]) pattern[i] = 16'h0001 << i;
    write_and_read_pattern();

    // VDDL above the highest that writes spoils the word, at the highest it writes
    write_word(7, 16'h7e7e);
    read_word(7);
    run_cycle(1, 7, 16'h8181, tskew, tclk / 2, dut.vddl_max_v + 0.2);
    read_word(7);
    run_cycle(1, 7, 16'h8181, tskew, tclk / 2, dut.vddl_max_v);
    read_word(7);

    // a write high phase under its limit spoils the word, one over it writes
    run_cycle(1, 11, 16'hc3c3, tskew, dut.write_high_limit_ns - 0.1);
    read_word(11);
    run_cycle(1, 11, 16'hc3c3, tskew, dut.write_high_limit_ns + 0.1);
    read_word(11);

    // a read high phase under its limit leaves DOUT unknown, one over it reads
    write_word(13, 16'h9669);
    read_word(11);
    run_cycle(0, 13, 16'h0000, tskew, dut.read_high_limit_ns - 0.1);
    read_word(11);
    run_cycle(0, 13, 16'h0000, tskew, dut.read_high_limit_ns + 0.1);

    // a low phase under its limit spoils the read or the write after it
    run_cycle(0, 11, 16'h0000, tskew, tclk - dut.low_limit_ns + 0.1);
    read_word(13);
    run_cycle(0, 11, 16'h0000, tskew, tclk - dut.low_limit_ns - 0.1);
    read_word(13);
    run_cycle(0, 11, 16'h0000, tskew, tclk - dut.low_limit_ns + 0.1);
    write_word(13, 16'h1ee7);
    read_word(13);
    write_word(13, 16'h1ee7);
    run_cycle(0, 11, 16'h0000, tskew, tclk - dut.low_limit_ns - 0.1);
    write_word(13, 16'he11e);
    read_word(13);

    // a period under its limit spoils the write that starts it and the access that ends it
    run_cycle(1, 12, 16'h5aa5, tskew, dut.period_limit_ns - dut.low_limit_ns - 0.3,
              vddl_nominal, vdd_nominal, dut.period_limit_ns - 0.1);
    read_word(13);
    read_word(12);
    run_cycle(1, 12, 16'h5aa5, tskew, dut.period_limit_ns - dut.low_limit_ns - 0.1,
              vddl_nominal, vdd_nominal, dut.period_limit_ns + 0.1);
    read_word(13);
    read_word(12);

    // VDD out of range
    run_cycle(0, 7, 16'h0000, tskew, tclk / 2, vddl_nominal, 1.5);
    read_word(7);
    run_cycle(1, 3, 16'h3333, tskew, tclk / 2, vddl_nominal, 2.1);
    read_word(3);
    read_word(7);

    // random cycles, inputs anywhere from 0.3 ns after a rise to 1 ns before the next
    repeat (300) begin
      if ($random(seed) & 1)
        write_word($random(seed), $random(seed), 0.3 + ($unsigned($random(seed)) % 8701) * 0.001);
      else
        read_word($random(seed), 0.3 + ($unsigned($random(seed)) % 8701) * 0.001);
    end
    foreach (pattern[i]) read_word(i);

    #(tclk);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
