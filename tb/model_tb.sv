// One read of a cell of the model, timed from the CLK edge to Q.
`timescale 1ns/1ps

module model_tb;

  logic        clk = 1'b0;
  logic        cen = 1'b1;
  logic        wen = 1'b1;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic [2:0]  trim = '0;
  logic [15:0] q;

  int  code;
  int  row;
  real edge_ns;
  real change_ns;

  sram16x16_model macro (
    .CLK(clk), .CEN(cen), .WEN(wen), .A(a), .D(d), .TRIM(trim), .Q(q)
  );

  task automatic cycle();
    #(macro.period_ns / 2) clk = 1'b1;
    #(macro.period_ns / 2) clk = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 7)
      $fatal(1, "model_tb: +code=N with N in 0..7 is required");
    if (!$value$plusargs("row=%d", row))
      row = 15;
    if (row < 0 || row > 15)
      $fatal(1, "model_tb: +row=%0d is outside 0..15", row);
    wait (macro.loaded);
    trim = code;

    // WRITE, THEN READ
    a = row;
    d = 16'h5a3c;
    cen = 1'b0;
    wen = 1'b0;
    cycle();
    wen = 1'b1;
    #(macro.period_ns / 2);
    edge_ns = $realtime;
    clk = 1'b1;

    // Q is x until this first read, so any word it returns is a change.
    @(q);
    change_ns = $realtime;
    if ($isunknown(q))
      $fatal(1, "model_tb: Q is still unknown after the read");
    $display("clk_to_q_ns = %.4f", change_ns - edge_ns);
    $display("split_mv = %.3f", macro.split_mv(row, code));
    $finish;
  end

  initial begin
    #10000;
    $fatal(1, "model_tb: Q did not change within 10 us");
  end

endmodule
