// Word-oriented March C- on solid and checkerboard backgrounds at every trim code of the macro.
`timescale 1ns/1ps

module sram_march (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] q,
  output logic        cen,
  output logic        wen,
  output logic [3:0]  a,
  output logic [15:0] d,
  output logic [2:0]  trim,
  output logic        fail_valid,
  output logic [2:0]  fail_code,
  output logic [3:0]  fail_row,
  output logic [15:0] fail_mask,
  output logic        done
);

  localparam logic [2:0]  LAST_ELEMENT = 3'd5;
  localparam logic [15:0] CHECKER_EVEN = 16'h5555;

  // SEQUENCE STATE
  logic       running;
  logic [2:0] code;
  logic       checkerboard;
  logic [2:0] element;
  logic [3:0] step;
  logic       second;          // second operation of a two-operation element
  logic       code_change;     // deselected cycle before TRIM moves

  // ELEMENT TABLE
  // Elements: up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) up(r0)
  logic first_read, first_inverse, second_inverse, two_operations, descending;

  always_comb begin
    first_read = 1'b1;
    first_inverse = 1'b0;
    second_inverse = 1'b1;
    two_operations = 1'b1;
    descending = 1'b0;
    case (element)
      3'd0: begin
        first_read = 1'b0;
        two_operations = 1'b0;
      end
      3'd1: ;
      3'd2: begin
        first_inverse = 1'b1;
        second_inverse = 1'b0;
      end
      3'd3: descending = 1'b1;
      3'd4: begin
        descending = 1'b1;
        first_inverse = 1'b1;
        second_inverse = 1'b0;
      end
      default: two_operations = 1'b0;
    endcase
  end

  // CURRENT OPERATION
  logic        is_read;
  logic        inverse;
  logic [3:0]  row;
  logic        odd_row;
  logic [15:0] background;
  logic        last_operation;

  assign row = descending ? ~step : step;
  assign odd_row = row[0];

  always_comb begin
    is_read = second ? 1'b0 : first_read;
    inverse = second ? second_inverse : first_inverse;
    if (!checkerboard)
      background = '0;
    else if (odd_row)
      background = ~CHECKER_EVEN;
    else
      background = CHECKER_EVEN;
    last_operation = !two_operations || second;
  end

  // SEQUENCER
  // A read drives its expected word on D, which the macro ignores, so the pin registers are
  // also the first stage of the compare.
  // The timer takes TRIM while it senses, and the edge that captures the last read of a code
  // is the edge that launches the next operation. A deselected cycle is therefore launched
  // there with TRIM held, and TRIM moves one cycle later, when no access is under way.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      running <= 1'b1;
      code <= '0;
      checkerboard <= 1'b0;
      element <= '0;
      step <= '0;
      second <= 1'b0;
      code_change <= 1'b0;
      cen <= 1'b1;
      wen <= 1'b1;
      a <= '0;
      d <= '0;
      trim <= '0;
    end else if (code_change) begin
      cen <= 1'b1;
      wen <= 1'b1;
      code_change <= 1'b0;
    end else if (running) begin
      cen <= 1'b0;
      wen <= is_read;
      a <= row;
      d <= inverse ? ~background : background;
      trim <= code;

      second <= !last_operation;
      if (last_operation) begin
        step <= step + 4'd1;
        if (step == 4'd15) begin
          if (element != LAST_ELEMENT) begin
            element <= element + 3'd1;
          end else begin
            element <= '0;
            checkerboard <= !checkerboard;
            if (checkerboard) begin
              code <= code + 3'd1;
              running <= code != 3'd7;
              code_change <= code != 3'd7;
            end
          end
        end
      end
    end else begin
      cen <= 1'b1;
      wen <= 1'b1;
    end
  end

  // COMPARE
  logic        check_read;
  logic [2:0]  check_code;
  logic [3:0]  check_row;
  logic [15:0] check_word;
  logic [15:0] mismatch;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      check_read <= 1'b0;
      check_code <= '0;
      check_row <= '0;
      check_word <= '0;
    end else begin
      check_read <= !cen && wen;
      check_code <= trim;
      check_row <= a;
      check_word <= d;
    end
  end

  // An if rather than an xor, so that an unknown bit of Q counts as a failure in simulation
  // and the reports stay known.
  always_comb begin
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (q[bit_index] == check_word[bit_index])
        mismatch[bit_index] = 1'b0;
      else
        mismatch[bit_index] = 1'b1;
    end
  end

  // REPORTS
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      fail_valid <= 1'b0;
      fail_code <= '0;
      fail_row <= '0;
      fail_mask <= '0;
      done <= 1'b0;
    end else begin
      fail_valid <= check_read && mismatch != '0;
      fail_code <= check_code;
      fail_row <= check_row;
      fail_mask <= check_read ? mismatch : '0;
      done <= done || (!running && cen && !check_read);
    end
  end

endmodule
