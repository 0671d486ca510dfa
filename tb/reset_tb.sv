// Reset test of the march engine: unknown output bits while Q is unknown, floating or random.
`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int  RESET_EDGES = 4;
  localparam int  UNKNOWN_CYCLES = 20;   // Q all x after release
  localparam int  FLOATING_CYCLES = 10;  // then all z
  localparam int  MIXED_CYCLES = 30;     // then each bit 0, 1, x or z

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] q = 'x;
  logic        cen, wen;
  logic [3:0]  a;
  logic [15:0] d;
  logic [2:0]  trim;
  logic        fail_valid;
  logic [2:0]  fail_code;
  logic [3:0]  fail_row;
  logic [15:0] fail_mask;
  logic        done;

  int unknowns = 0;
  int samples = 0;
  int seed = 20261225;

  sram_march engine (
    .clk(clk), .rst_n(rst_n), .q(q),
    .cen(cen), .wen(wen), .a(a), .d(d), .trim(trim),
    .fail_valid(fail_valid), .fail_code(fail_code), .fail_row(fail_row), .fail_mask(fail_mask),
    .done(done)
  );

  always #(PERIOD_NS / 2) clk = !clk;

  function automatic int unknown_bits(input logic [49:0] outputs);
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < 50; bit_index++)
      count += $isunknown(outputs[bit_index]);
    return count;
  endfunction

  function automatic logic [15:0] mixed_word();
    logic [15:0] word;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      case ($unsigned($random(seed)) % 4)
        0: word[bit_index] = 1'b0;
        1: word[bit_index] = 1'b1;
        2: word[bit_index] = 1'bx;
        default: word[bit_index] = 1'bz;
      endcase
    return word;
  endfunction

  task automatic sample();
    @(negedge clk);
    samples++;
    unknowns += unknown_bits({cen, wen, a, d, trim, fail_valid, fail_code, fail_row, fail_mask, done});
  endtask

  initial begin
    // Only the first edge of reset may leave outputs unknown.
    @(posedge clk);
    repeat (RESET_EDGES) sample();
    rst_n <= 1'b1;
    repeat (UNKNOWN_CYCLES) sample();
    q = 'z;
    repeat (FLOATING_CYCLES) sample();
    repeat (MIXED_CYCLES) begin
      q = mixed_word();
      sample();
    end
    $display("reset samples %0d", samples);
    $display("reset unknowns %0d", unknowns);
    $finish;
  end

endmodule
