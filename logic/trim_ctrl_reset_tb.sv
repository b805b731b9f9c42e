// ------------------------------------------------------------------------------
// trim_ctrl_reset_tb.sv  unknown outputs of trim_ctrl after reset
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_ctrl_reset_tb;

  localparam real PERIOD_NS = 81.3802083;
  localparam int  OUTPUT_BITS = 12;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim_start;
  logic [4:0] trim_word;
  logic       bitstream;
  logic       trim_done, chop;
  logic [4:0] trim_code, trim;

  trim_ctrl dut (
    .clk, .rst_n, .trim_start, .trim_word, .bitstream,
    .trim_done, .trim_code, .trim, .chop
  );

  // ---------------------------------------------------------------- checks
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  integer                 checks = 0;

  function automatic logic [OUTPUT_BITS-1:0] unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs, unknown;
    outputs = {trim_done, trim_code, trim, chop};
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknown[i] = (outputs[i] !== 1'b0) && (outputs[i] !== 1'b1);
    return unknown;
  endfunction

  task automatic check(input string step);
    logic [OUTPUT_BITS-1:0] unknown;
    unknown = unknown_bits();
    checks = checks + 1;
    if (unknown != '0)
      $display("unknown after %s: trim_done %b trim_code %b trim %b chop %b",
               step, trim_done, trim_code, trim, chop);
    unknown_seen = unknown_seen | unknown;
  endtask

  task automatic cycles(input int count, input string step);
    repeat (count) begin
      #(PERIOD_NS / 2.0) clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
      check(step);
    end
  endtask

  // ---------------------------------------------------------------- sequence
  initial begin
    integer unknown_count;

    // known inputs, reset from power-up with the clock stopped
    rst_n      = 1'b0;
    trim_start = 1'b0;
    trim_word  = 5'd21;
    bitstream  = 1'b0;
    #1 check("reset without a clock");
    cycles(8, "reset with known inputs");
    rst_n = 1'b1;
    cycles(16, "release with known inputs");

    // unknown bitstream and trim_start through reset, bitstream left
    // unknown while idle
    rst_n      = 1'b0;
    trim_start = 1'bx;
    bitstream  = 1'bx;
    #1 check("reset with unknown trim_start and bitstream");
    cycles(8, "reset with unknown trim_start and bitstream");
    trim_start = 1'b0;
    rst_n      = 1'b1;
    cycles(16, "release with unknown bitstream");

    // unknown trim_word through reset
    rst_n     = 1'b0;
    trim_word = 5'bxxxxx;
    #1 check("reset with unknown trim_word");
    cycles(8, "reset with unknown trim_word");
    trim_word = 5'd9;
    cycles(2, "reset after trim_word is known");
    rst_n = 1'b1;
    cycles(16, "release after unknown trim_word");

    // reset in the middle of a search that has counted unknown bits
    trim_start = 1'b1;
    cycles(200, "search start");
    trim_start = 1'b0;
    bitstream  = 1'bx;
    cycles(200, "search with unknown bitstream");
    rst_n      = 1'b0;
    trim_start = 1'bx;
    trim_word  = 5'bxxxxx;
    #1 check("reset during a search");
    cycles(8, "reset during a search");
    trim_start = 1'b0;
    trim_word  = 5'd16;
    bitstream  = 1'b0;
    cycles(2, "reset after the inputs are known");
    rst_n = 1'b1;
    cycles(16, "release after a search");

    unknown_count = $countones(unknown_seen);
    $display("reset test: %0d checks of the outputs", checks);
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
