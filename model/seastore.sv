`timescale 1ns/1ps
// Timed real-number model of the seastore macro for chip simulation. The sequencer's RTL drives
// an array that follows the macro's timing equations, with the figures of one corner read from
// a parameter file named by +params=FILE. A read puts the addressed word on DOUT an access time
// after CLK rises. A cycle that breaks the corner's clock limits (shortest high phase of a write
// and of a read, shortest low phase and period), typed in a table named by +limits=FILE, or a
// write made with VDDL too high, is spoilt: a read leaves DOUT unknown and a write leaves its
// word unknown.
module seastore (
  input  wire         CLK,
  input  wire         WE,
  input  wire  [3:0]  A,
  input  wire  [15:0] DIN,
  output logic [15:0] DOUT,
  input  real         VDD,
  input  real         VDDL
);

  localparam real VDD_MIN = 1.62;
  localparam real VDD_MAX = 1.98;

  // corner figures
  string corner;
  real   vdd_v;
  real   clk_len_ns;
  real   clk_wl_ns;
  real   wl_so_ns;
  real   dout_rise_ns;
  real   dout_fall_ns;
  real   write_ns;
  real   read_high_ns;
  real   low_ns;
  real   period_ns;
  real   vddl_max_v;
  real   access_rise_ns;
  real   access_fall_ns;

  // Clock limits of the corner, as typed in model/clock_limits.txt. The write bench's 30
  // samples at all five corners hold the write high phase and the period, the read slice's 30
  // samples at ss (-40 and 85 C) and its nominal run at ff hold the read high phase and the low
  // phase, and the model bench checks its nominal needs against them at every corner.
  real   write_high_limit_ns;
  real   read_high_limit_ns;
  real   low_limit_ns;
  real   period_limit_ns;
  bit    loaded = 0;

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Icarus's %f takes "." or "1.5x" in part, so each value is checked as a whole number first.
  function automatic bit is_number(string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // parameter file
  task automatic load_parameters();
    string   path;
    string   line;
    string   name;
    string   value;
    string   extra;
    int      file;
    int      fields;
    int      line_number;
    int      slot;
    real     number;
    bit [11:0] seen;
    string   names [12];

    names = '{"corner", "vdd_v", "clk_len_ns", "clk_wl_ns", "wl_so_ns", "dout_rise_ns",
              "dout_fall_ns", "write_ns", "read_high_ns", "low_ns", "period_ns", "vddl_max_v"};
    seen = 0;
    line_number = 0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "seastore: no parameter file given (+params=FILE)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "seastore: cannot open the parameter file %s", path);

    while ($fgets(line, file)) begin
      line_number++;
      name = "";
      value = "";
      fields = $sscanf(line, "%s %s %s", name, value, extra);
      if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (fields != 2)
        $fatal(1, "seastore: %s line %0d is not one name and one value", path, line_number);

      slot = -1;
      foreach (names[i]) if (names[i] == name) slot = i;
      if (slot < 0)
        $fatal(1, "seastore: %s line %0d has the unknown name %s", path, line_number, name);
      if (seen[slot])
        $fatal(1, "seastore: %s line %0d repeats %s", path, line_number, name);
      seen[slot] = 1;

      if (name == "corner") begin
        corner = value;
        continue;
      end
      if (!is_number(value) || $sscanf(value, "%f", number) != 1)
        $fatal(1, "seastore: %s line %0d: %s is not a number", path, line_number, value);
      if (number <= 0.0)
        $fatal(1, "seastore: %s line %0d: %s must be above zero", path, line_number, name);
      if (name == "vdd_v") vdd_v = number;
      else if (name == "clk_len_ns") clk_len_ns = number;
      else if (name == "clk_wl_ns") clk_wl_ns = number;
      else if (name == "wl_so_ns") wl_so_ns = number;
      else if (name == "dout_rise_ns") dout_rise_ns = number;
      else if (name == "dout_fall_ns") dout_fall_ns = number;
      else if (name == "write_ns") write_ns = number;
      else if (name == "read_high_ns") read_high_ns = number;
      else if (name == "low_ns") low_ns = number;
      else if (name == "period_ns") period_ns = number;
      else vddl_max_v = number;
    end
    $fclose(file);

    foreach (names[i])
      if (!seen[i]) $fatal(1, "seastore: %s gives no %s", path, names[i]);
  endtask

  // clock limits table
  task automatic limit_value(string path, int line_number, string text, output real number);
    if (!is_number(text) || $sscanf(text, "%f", number) != 1)
      $fatal(1, "seastore: %s line %0d: %s is not a number", path, line_number, text);
    if (number <= 0.0)
      $fatal(1, "seastore: %s line %0d: %s must be above zero", path, line_number, text);
  endtask

  task automatic load_limits();
    string   path;
    string   line;
    string   row_corner;
    string   write_high;
    string   read_high;
    string   low;
    string   period;
    string   extra;
    int      file;
    int      fields;
    int      line_number;
    real     numbers [4];
    bit      found;

    found = 0;
    line_number = 0;
    if (!$value$plusargs("limits=%s", path))
      $fatal(1, "seastore: no clock limits table given (+limits=FILE)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "seastore: cannot open the clock limits table %s", path);

    // Every row is checked, not only this corner's, so a garbled table fails at any corner.
    while ($fgets(line, file)) begin
      line_number++;
      row_corner = "";
      fields = $sscanf(line, "%s %s %s %s %s %s", row_corner, write_high, read_high, low, period,
                       extra);
      if (fields <= 0 || row_corner.len() == 0 || row_corner[0] == "#") continue;
      if (fields != 5)
        $fatal(1, "seastore: %s line %0d is not a corner and four limits", path, line_number);
      limit_value(path, line_number, write_high, numbers[0]);
      limit_value(path, line_number, read_high, numbers[1]);
      limit_value(path, line_number, low, numbers[2]);
      limit_value(path, line_number, period, numbers[3]);
      if (row_corner != corner) continue;
      if (found)
        $fatal(1, "seastore: %s line %0d repeats the corner %s", path, line_number, corner);
      found = 1;
      write_high_limit_ns = numbers[0];
      read_high_limit_ns = numbers[1];
      low_limit_ns = numbers[2];
      period_limit_ns = numbers[3];
    end
    $fclose(file);

    if (!found) $fatal(1, "seastore: %s has no row for the corner %s", path, corner);
  endtask

  // access equations
  initial begin
    load_parameters();
    access_rise_ns = (clk_len_ns > clk_wl_ns + wl_so_ns ? clk_len_ns : clk_wl_ns + wl_so_ns)
                     + dout_rise_ns;
    access_fall_ns = (clk_len_ns > clk_wl_ns + wl_so_ns ? clk_len_ns : clk_wl_ns + wl_so_ns)
                     + dout_fall_ns;
    load_limits();
    loaded = 1;
  end

  // sequencer
  wire        PRE_I;
  wire        WLEN_I;
  wire        WR_I;
  wire        RD_I;
  wire [3:0]  AQ;
  wire [15:0] DQ;

  seq core (
    .CLK(CLK),
    .WE(WE),
    .A(A),
    .DIN(DIN),
    .PRE_I(PRE_I),
    .WLEN_I(WLEN_I),
    .WR_I(WR_I),
    .RD_I(RD_I),
    .AQ(AQ),
    .DQ(DQ)
  );

  // supply
  function automatic bit in_range(real volts);
    return volts >= VDD_MIN && volts <= VDD_MAX;
  endfunction

  wire supply_ok = in_range(VDD);
  logic [15:0] dout_q = 'x;
  assign DOUT = supply_ok ? dout_q : 'x;

  // DOUT bits change when their update arrives, tagged with the read that sent it. Spoiling
  // DOUT moves read_serial on, so updates still in flight are dropped.
  int unsigned read_serial = 0;
  logic [32:0] arrival [16];

  task automatic spoil_dout();
    read_serial++;
    dout_q = 'x;
  endtask

  for (genvar b = 0; b < 16; b++) begin : pins
    always @(arrival[b]) if (arrival[b][32:1] == read_serial) dout_q[b] = arrival[b][0];
  end

  // The latches are not trusted once VDD has left its range, so DOUT stays unknown until the
  // next read.
  always @(negedge supply_ok) spoil_dout();

  // array
  logic [15:0] memory [16];
  real         clk_rise_ns = 0.0;
  initial foreach (memory[i]) memory[i] = 'x;

  // clock limits
  // A cycle whose preceding low phase or period is short starts before the array is free: the
  // previous write may not have landed and this access is spoilt. The first cycle after
  // power-up has nothing before it.
  bit          clocked = 0;
  real         clk_fall_ns = 0.0;
  bit          cycle_spoilt = 0;
  bit          cycle_read = 0;
  bit          last_write = 0;
  logic [3:0]  last_row;

  always @(posedge CLK) begin
    cycle_spoilt = clocked && ($realtime - clk_rise_ns < period_limit_ns
                               || $realtime - clk_fall_ns < low_limit_ns);
    if (cycle_spoilt && last_write) begin
      if ($isunknown(last_row))
        foreach (memory[i]) memory[i] = 'x;
      else
        memory[last_row] = 'x;
    end
    last_write = 0;
    cycle_read = 0;
    clocked = 1;
    clk_rise_ns = $realtime;
  end

  always @(negedge CLK) begin
    clk_fall_ns = $realtime;
    if (cycle_read && $realtime - clk_rise_ns < read_high_limit_ns) spoil_dout();
  end

  // In RTL simulation RD_I and WR_I pulse for zero time at CLK rise while the WE flop takes its
  // new value, where silicon has the delay cell. We take an enable once it has held for 1 ps.
  always @(posedge RD_I) begin
    #0.001;
    if (RD_I !== 1'b0) read_word();
  end

  task automatic read_word();
    logic [15:0] word;
    real         delay;

    cycle_read = 1;
    read_serial++;
    if (RD_I === 1'b1 && in_range(VDD) && !$isunknown(AQ) && !cycle_spoilt)
      word = memory[AQ];
    else
      word = 'x;
    for (int b = 0; b < 16; b++) begin
      if (word[b] !== dout_q[b]) begin
        if (word[b] === 1'b1)
          delay = access_rise_ns;
        else if (word[b] === 1'b0)
          delay = access_fall_ns;
        else
          delay = access_rise_ns < access_fall_ns ? access_rise_ns : access_fall_ns;
        arrival[b] <= #(clk_rise_ns + delay - $realtime) {read_serial[31:0], word[b]};
      end
    end
  endtask

  // write in progress
  logic        writing = 0;
  logic        write_spoilt;
  logic [3:0]  write_row;
  logic [15:0] write_data;

  always @(posedge WR_I) begin
    #0.001;
    if (WR_I !== 1'b0) begin
      writing = 1;
      write_row = AQ;
      write_data = DQ;
      write_spoilt = WR_I !== 1'b1 || !in_range(VDD) || !(VDDL <= vddl_max_v) || cycle_spoilt;
    end
  end

  // A row or data that moves during the write reaches two words or a mixed word.
  always @(AQ) begin
    if (writing) begin
      if (!$isunknown(AQ)) memory[AQ] = 'x;
      write_spoilt = 1;
    end
  end

  always @(DQ) if (writing) write_spoilt = 1;
  always @(VDDL) if (writing && !(VDDL <= vddl_max_v)) write_spoilt = 1;
  always @(VDD) if (writing && !in_range(VDD)) write_spoilt = 1;

  always @(negedge WR_I) begin
    if (writing) begin
      if ($realtime - clk_rise_ns < write_high_limit_ns) write_spoilt = 1;
      if ($isunknown(write_row))
        foreach (memory[i]) memory[i] = 'x;
      else
        memory[write_row] = write_spoilt ? 'x : write_data;
      last_write = 1;
      last_row = write_row;
      writing = 0;
    end
  end

endmodule
