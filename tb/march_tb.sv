// Self-checking bench of the march engine on the real-number model, writing a pass map per code.
`timescale 1ns/1ps

module march_tb;

  localparam int ROWS = 16;
  localparam int COLS = 16;
  localparam int CODES = 8;
  localparam int RESET_CYCLES = 4;
  localparam int DONE_BOUND = 2600;   // cycles after reset, against 2571 for the march

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cen, wen;
  logic [3:0]  a;
  logic [15:0] d;
  logic [2:0]  trim;
  logic [15:0] q;
  logic        fail_valid;
  logic [2:0]  fail_code;
  logic [3:0]  fail_row;
  logic [15:0] fail_mask;
  logic        done;

  sram16x16_model macro (
    .CLK(clk), .CEN(cen), .WEN(wen), .A(a), .D(d), .TRIM(trim), .Q(q)
  );

  sram_march engine (
    .clk(clk), .rst_n(rst_n), .q(q),
    .cen(cen), .wen(wen), .a(a), .d(d), .trim(trim),
    .fail_valid(fail_valid), .fail_code(fail_code), .fail_row(fail_row), .fail_mask(fail_mask),
    .done(done)
  );

  // SCOREBOARD
  logic [15:0] reference [ROWS];             // data written through the pins
  logic [15:0] reported [CODES][ROWS];       // bits of every failing read reported
  logic [15:0] read_zero [CODES][ROWS];      // cells read holding 0
  logic [15:0] read_one [CODES][ROWS];       // cells read holding 1
  logic [22:0] expected_reports [$];         // code, row and mask of each failing read
  int          failures;
  int          checks;
  int          cycles;
  realtime     read_valid_ns [$];            // reads in flight: when Q is valid,
  logic [2:0]  read_code [$];                // the code at the capturing edge,
  bit          read_trim_moved [$];          // and whether TRIM has left it since
  int          trim_moves;

  function automatic logic [15:0] failing_bits(input int row, input logic [15:0] word, input int code);
    logic [15:0] bits;
    for (int col = 0; col < COLS; col++)
      bits[col] = $isunknown(word[col]) || macro.read_fails(row, col, word[col], code);
    return bits;
  endfunction

  function automatic bit timely(input int code);
    return !(macro.clk_to_q_ns(code) > macro.period_ns);
  endfunction

  // RUN
  initial begin
    wait (macro.loaded);
    forever #(macro.period_ns / 2) clk = !clk;
  end

  initial begin
    string outdir;
    if (!$value$plusargs("outdir=%s", outdir))
      $fatal(1, "march_tb: no +outdir=DIR");
    for (int code = 0; code < CODES; code++)
      for (int row = 0; row < ROWS; row++) begin
        reported[code][row] = '0;
        read_zero[code][row] = '0;
        read_one[code][row] = '0;
      end
    failures = 0;
    checks = 0;
    trim_moves = 0;

    wait (macro.loaded);
    repeat (RESET_CYCLES) @(posedge clk);
    rst_n <= 1'b1;
    cycles = 0;
    while (!done && cycles < DONE_BOUND) begin
      @(posedge clk);
      cycles++;
    end
    checks++;
    if (!done) begin
      failures++;
      $display("march_tb: no done within %0d cycles", DONE_BOUND);
    end
    @(negedge clk);
    retire_reads(1'b1);

    judge();
    for (int code = 0; code < CODES; code++)
      write_pass_map(outdir, code);
    $display("march cycles %0d", cycles);
    $display("march checks %0d", checks);
    $display("march failures %0d", failures);
    $display("march trim_moves %0d", trim_moves);
    $finish;
  end

  // PINS AND REPORTS
  // Sampled at the falling edge, half a cycle away from every register and latch.
  always @(negedge clk) begin
    if (rst_n && cen === 1'b0 && wen === 1'b0)
      reference[a] = d;
    if (rst_n && cen === 1'b0 && wen === 1'b1) begin
      read_zero[trim][a] |= ~reference[a];
      read_one[trim][a] |= reference[a];
      if (timely(trim) && failing_bits(a, reference[a], trim) != '0)
        expected_reports.push_back({trim, a, failing_bits(a, reference[a], trim)});
    end
    if (rst_n && fail_valid === 1'b1) begin
      reported[fail_code][fail_row] |= fail_mask;
      if (timely(fail_code)) begin
        checks++;
        if (expected_reports.size() == 0) begin
          failures++;
          $display("march_tb: extra report code %0d row %0d mask %04h", fail_code, fail_row, fail_mask);
        end else if (expected_reports.pop_front() !== {fail_code, fail_row, fail_mask}) begin
          failures++;
          $display("march_tb: report code %0d row %0d mask %04h is not the next failing read",
                   fail_code, fail_row, fail_mask);
        end
      end
    end
    if (rst_n && ($isunknown(fail_valid) || $isunknown(done))) begin
      failures++;
      $display("march_tb: unknown report strobe or done at %0t", $time);
    end
  end

  // TRIM DURING READS
  // The timer takes TRIM while it senses, not at the edge, so a read counts when TRIM leaves
  // its value at the capturing edge before Q is valid. The model alone would not show it,
  // since it takes TRIM at the edge.
  task automatic retire_reads(input bit all_reads);
    for (int slot = read_valid_ns.size() - 1; slot >= 0; slot--)
      if (all_reads || read_valid_ns[slot] <= $realtime) begin
        trim_moves += read_trim_moved[slot];
        read_valid_ns.delete(slot);
        read_code.delete(slot);
        read_trim_moved.delete(slot);
      end
  endtask

  always @(posedge clk) begin
    retire_reads(1'b0);
    if (rst_n && cen === 1'b0 && wen === 1'b1) begin
      read_valid_ns.push_back($realtime + macro.clk_to_q_ns(trim));
      read_code.push_back(trim);
      read_trim_moved.push_back(1'b0);
    end
  end

  always @(trim)
    for (int slot = 0; slot < read_code.size(); slot++)
      if (trim !== read_code[slot])
        read_trim_moved[slot] = 1'b1;

  // JUDGEMENT
  // A cell fails at a code when any read of either stored value fails. A read that overruns the
  // period shows the previous read's word, so cells are judged over the whole march rather than
  // read by read at such a code.
  task automatic judge();
    logic [15:0] expected;
    for (int code = 0; code < CODES; code++)
      for (int row = 0; row < ROWS; row++) begin
        expected = failing_bits(row, '0, code) | failing_bits(row, '1, code);
        for (int col = 0; col < COLS; col++) begin
          checks++;
          if (read_zero[code][row][col] !== 1'b1 || read_one[code][row][col] !== 1'b1) begin
            failures++;
            $display("march_tb: code %0d row %0d col %0d not read holding both values", code, row, col);
          end else if (reported[code][row][col] !== expected[col]) begin
            failures++;
            $display("march_tb: code %0d row %0d col %0d reported %0d, model %0d",
                     code, row, col, reported[code][row][col], expected[col]);
          end
        end
      end
    checks++;
    if (expected_reports.size() != 0) begin
      failures += expected_reports.size();
      $display("march_tb: %0d failing reads never reported", expected_reports.size());
    end
  endtask

  // PASS MAPS
  function automatic string point_name(input int code);
    int    millivolts;
    int    degrees;
    string temperature;
    millivolts = $rtoi(macro.vddl_v * 1000.0 + 0.5);
    degrees = $rtoi(macro.temp_c + (macro.temp_c < 0.0 ? -0.5 : 0.5));
    if (degrees < 0)
      temperature = $sformatf("m%0d", -degrees);
    else
      temperature = $sformatf("%0d", degrees);
    return $sformatf("passmap_%s_%0dmv_%sc_code%0d.txt", macro.process, millivolts, temperature, code);
  endfunction

  task automatic write_pass_map(input string outdir, input int code);
    string path;
    int    fd;
    path = {outdir, "/", point_name(code)};
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "march_tb: cannot write %s", path);
    $fdisplay(fd, "# sram16x16 pass map");
    $fdisplay(fd, "process %s", macro.process);
    $fdisplay(fd, "vddl_v %g", macro.vddl_v);
    $fdisplay(fd, "temp_c %g", macro.temp_c);
    $fdisplay(fd, "code %0d", code);
    $fdisplay(fd, "clk_to_q_ns %.4f", macro.clk_to_q_ns(code));
    $fdisplay(fd, "row col pass split_mv");
    for (int row = 0; row < ROWS; row++)
      for (int col = 0; col < COLS; col++)
        $fdisplay(fd, "%0d %0d %0d %.3f", row, col, !reported[code][row][col], macro.split_mv(row, code));
    $fdisplay(fd, "end");
    $fclose(fd);
    $display("march passmap %s", path);
  endtask

endmodule
