// Real-number model of the sram16x16 macro, with delays and splits from block simulations.
`timescale 1ns/1ps

module sram16x16_model (
  input  logic        CLK,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic [2:0]  TRIM,
  output logic [15:0] Q
);

  localparam int ROWS = 16;
  localparam int COLS = 16;
  localparam int CODES = 8;
  localparam int TOP_ROW = ROWS - 1;
  localparam int ENTRIES = 13 + CODES + COLS;

  // PARAMETERS
  string process;
  real   vddl_v;
  real   temp_c;
  real   period_ns;
  real   t_ctrl_ns;
  real   t_wl_ns;
  real   t_timer_ns [CODES];
  real   t_sense_ns;
  real   t_lc_ns;
  real   t_q_ns;
  real   slew_top_mv_per_ns;
  real   start_top_ns;
  real   slew_bottom_mv_per_ns;
  real   start_bottom_ns;
  real   offset_mv [COLS];
  bit    loaded;                  // set once the parameter file is read

  logic [15:0] memory [ROWS];

  // MODEL EQUATIONS
  function automatic real clk_to_q_ns(input int code);
    return t_ctrl_ns + t_wl_ns + t_timer_ns[code] + t_sense_ns + t_lc_ns + t_q_ns;
  endfunction

  function automatic real slew_mv_per_ns(input int row);
    return slew_bottom_mv_per_ns + (slew_top_mv_per_ns - slew_bottom_mv_per_ns) * row / TOP_ROW;
  endfunction

  function automatic real start_ns(input int row);
    return start_bottom_ns + (start_top_ns - start_bottom_ns) * row / TOP_ROW;
  endfunction

  function automatic real split_mv(input int row, input int code);
    real split;
    split = slew_mv_per_ns(row) * (t_timer_ns[code] - start_ns(row));
    return split > 0.0 ? split : 0.0;
  endfunction

  function automatic bit read_fails(input int row, input int col, input bit stored, input int code);
    real seen_mv;
    if (clk_to_q_ns(code) > period_ns)
      return 1'b1;
    seen_mv = (stored ? split_mv(row, code) : -split_mv(row, code)) + offset_mv[col];
    return stored ? !(seen_mv > 0.0) : !(seen_mv < 0.0);
  endfunction

  // PARAMETER FILE
  string names [ENTRIES] = '{
    "process", "vddl_v", "temp_c", "period_ns",
    "t_ctrl_ns", "t_wl_ns",
    "t_timer0_ns", "t_timer1_ns", "t_timer2_ns", "t_timer3_ns",
    "t_timer4_ns", "t_timer5_ns", "t_timer6_ns", "t_timer7_ns",
    "t_sense_ns", "t_lc_ns", "t_q_ns",
    "slew_top_mv_per_ns", "start_top_ns", "slew_bottom_mv_per_ns", "start_bottom_ns",
    "offset0_mv", "offset1_mv", "offset2_mv", "offset3_mv",
    "offset4_mv", "offset5_mv", "offset6_mv", "offset7_mv",
    "offset8_mv", "offset9_mv", "offset10_mv", "offset11_mv",
    "offset12_mv", "offset13_mv", "offset14_mv", "offset15_mv"
  };
  string texts [ENTRIES];
  bit    seen  [ENTRIES];

  function automatic int slot_of(input string name);
    for (int slot = 0; slot < ENTRIES; slot++)
      if (names[slot] == name)
        return slot;
    return -1;
  endfunction

  // A value must be digits with an optional sign, point and exponent, because atoreal alone
  // would read "1.2x" as 1.2.
  function automatic bit is_number(input string text);
    int at;
    int digits;
    at = 0;
    digits = 0;
    if (at < text.len() && (text[at] == "+" || text[at] == "-")) at++;
    while (at < text.len() && text[at] >= "0" && text[at] <= "9") begin at++; digits++; end
    if (at < text.len() && text[at] == ".") begin
      at++;
      while (at < text.len() && text[at] >= "0" && text[at] <= "9") begin at++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (at < text.len() && (text[at] == "e" || text[at] == "E")) begin
      at++;
      digits = 0;
      if (at < text.len() && (text[at] == "+" || text[at] == "-")) at++;
      while (at < text.len() && text[at] >= "0" && text[at] <= "9") begin at++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return at == text.len();
  endfunction

  // Icarus reads a method of an array element as zero, so the text is copied first.
  function automatic real value_of(input string name);
    string text;
    text = texts[slot_of(name)];
    if (!is_number(text))
      $fatal(1, "model parameters: %s is not a number: %s", name, text);
    return text.atoreal();
  endfunction

  task automatic read_parameters(input string file);
    int    fd;
    int    line_number;
    int    fields;
    int    slot;
    string line;
    string name;
    string text;
    string extra;

    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "model parameters: cannot open %s", file);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      name = "";
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name[0] == "#")
        continue;
      if (fields != 2)
        $fatal(1, "%s:%0d: expected a name and a value: %s", file, line_number, line);
      slot = slot_of(name);
      if (slot < 0)
        $fatal(1, "%s:%0d: unknown parameter %s", file, line_number, name);
      if (seen[slot])
        $fatal(1, "%s:%0d: %s given twice", file, line_number, name);
      seen[slot] = 1'b1;
      texts[slot] = text;
    end
    $fclose(fd);

    for (int slot = 0; slot < ENTRIES; slot++)
      if (!seen[slot])
        $fatal(1, "model parameters: %s has no %s", file, names[slot]);
  endtask

  initial begin
    string file;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "model parameters: no +params=FILE");
    read_parameters(file);

    process = texts[slot_of("process")];
    if (process != "tt" && process != "ss" && process != "ff" && process != "sf" && process != "fs")
      $fatal(1, "model parameters: unknown process %s", process);
    vddl_v = value_of("vddl_v");
    temp_c = value_of("temp_c");
    period_ns = value_of("period_ns");
    t_ctrl_ns = value_of("t_ctrl_ns");
    t_wl_ns = value_of("t_wl_ns");
    for (int code = 0; code < CODES; code++)
      t_timer_ns[code] = value_of($sformatf("t_timer%0d_ns", code));
    t_sense_ns = value_of("t_sense_ns");
    t_lc_ns = value_of("t_lc_ns");
    t_q_ns = value_of("t_q_ns");
    slew_top_mv_per_ns = value_of("slew_top_mv_per_ns");
    start_top_ns = value_of("start_top_ns");
    slew_bottom_mv_per_ns = value_of("slew_bottom_mv_per_ns");
    start_bottom_ns = value_of("start_bottom_ns");
    for (int col = 0; col < COLS; col++)
      offset_mv[col] = value_of($sformatf("offset%0d_mv", col));
    if (!(period_ns > 0.0))
      $fatal(1, "model parameters: period_ns must be positive");
    loaded = 1'b1;
  end

  // ACCESS
  initial Q = 'x;

  // An unknown enable or address spoils what the cycle could have touched.
  always @(posedge CLK) begin
    logic [15:0] word;
    int code;

    if (CEN === 1'b0 && WEN === 1'b0) begin
      if ($isunknown(A))
        for (int row = 0; row < ROWS; row++) memory[row] = 'x;
      else
        memory[A] = D;
    end else if (CEN === 1'b0 && WEN === 1'b1 && !$isunknown(A) && !$isunknown(TRIM)) begin
      code = TRIM;
      word = memory[A];
      for (int col = 0; col < COLS; col++)
        if (!$isunknown(word[col]) && read_fails(A, col, word[col], code))
          word[col] = !word[col];
      Q <= #(clk_to_q_ns(code)) word;
    end else if (CEN !== 1'b1) begin
      if (WEN !== 1'b1) begin
        if ($isunknown(A))
          for (int row = 0; row < ROWS; row++) memory[row] = 'x;
        else
          memory[A] = 'x;
      end
      if (WEN !== 1'b0)
        Q <= 'x;
    end
  end

endmodule
