`timescale 1ns/1ps
// Timed real-number model of the seastore macro for chip simulation. The sequencer's RTL drives
// an array that follows the macro's timing equations, with the figures of one corner read from
// a parameter file named by +params=FILE. A read puts the addressed word on DOUT an access time
// after CLK rises, and a write that is too short or made with VDDL too high spoils its word.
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
  real   vddl_max_v;
  real   access_rise_ns;
  real   access_fall_ns;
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
    bit [8:0] seen;
    string   names [9];

    names = '{"corner", "vdd_v", "clk_len_ns", "clk_wl_ns", "wl_so_ns", "dout_rise_ns",
              "dout_fall_ns", "write_ns", "vddl_max_v"};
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
      else vddl_max_v = number;
    end
    $fclose(file);

    foreach (names[i])
      if (!seen[i]) $fatal(1, "seastore: %s gives no %s", path, names[i]);
  endtask

  // access equations
  initial begin
    load_parameters();
    access_rise_ns = (clk_len_ns > clk_wl_ns + wl_so_ns ? clk_len_ns : clk_wl_ns + wl_so_ns)
                     + dout_rise_ns;
    access_fall_ns = (clk_len_ns > clk_wl_ns + wl_so_ns ? clk_len_ns : clk_wl_ns + wl_so_ns)
                     + dout_fall_ns;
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

  // The latches are not trusted once VDD has left its range, so DOUT stays unknown until the
  // next read.
  always @(negedge supply_ok) dout_q <= 'x;

  // array
  logic [15:0] memory [16];
  real         clk_rise_ns = 0.0;

  initial foreach (memory[i]) memory[i] = 'x;

  always @(posedge CLK) clk_rise_ns = $realtime;

  // In RTL simulation RD_I and WR_I pulse for zero time at CLK rise while the WE flop takes its
  // new value, where silicon has the delay cell. We take an enable once it has held for 1 ps.
  always @(posedge RD_I) begin
    #0.001;
    if (RD_I !== 1'b0) read_word();
  end

  task automatic read_word();
    logic [15:0] word;
    real         delay;

    if (RD_I === 1'b1 && in_range(VDD) && !$isunknown(AQ))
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
        dout_q[b] <= #(clk_rise_ns + delay - $realtime) word[b];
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
      write_spoilt = WR_I !== 1'b1 || !in_range(VDD) || !(VDDL <= vddl_max_v);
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
      if ($realtime - clk_rise_ns < write_ns) write_spoilt = 1;
      if ($isunknown(write_row))
        foreach (memory[i]) memory[i] = 'x;
      else
        memory[write_row] = write_spoilt ? 'x : write_data;
      writing = 0;
    end
  end

endmodule
