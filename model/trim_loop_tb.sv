// ------------------------------------------------------------------------------
// trim_loop_tb.sv  trim search of trim_ctrl on the loop model
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_loop_tb;

  localparam int SEARCH_CYCLES = 5 * 2 * (64 + 16384);

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_start = 1'b0;
  logic [4:0] trim_word = 5'd16;
  logic       trim_done, chop, bitstream, clipped;
  logic [4:0] trim_code, trim;
  real        vin, x1, x2, cin_scale;

  trim_ctrl logic_part (
    .clk, .rst_n, .trim_start, .trim_word, .bitstream,
    .trim_done, .trim_code, .trim, .chop
  );

  modulator_model loop (
    .clk, .reset(!rst_n), .vin, .chop, .trim, .cin_scale,
    .bitstream, .x1, .x2, .clipped
  );

  // ---------------------------------------------------------------- tester sequence
  // Reset released, +0.5 Vref applied, trim_start raised for four cycles,
  // and trim_done awaited within the cycle count of one whole search.
  initial begin
    real    period;
    integer cycles;

    if (!$value$plusargs("cin_scale=%f", cin_scale)) $fatal(1, "trim_loop_tb: no +cin_scale=");
    #1;
    period = loop.period_ns;
    vin = 0.5 * loop.vref_v;

    for (integer n = 0; n < 16; n++) begin
      if (n == 8) rst_n = 1'b1;
      #(period / 2.0) clk = 1'b1;
      #(period / 2.0) clk = 1'b0;
    end
    trim_start = 1'b1;

    cycles = 0;
    while (!trim_done && cycles < SEARCH_CYCLES + 64) begin
      #(period / 2.0) clk = 1'b1;
      #(period / 2.0) clk = 1'b0;
      cycles = cycles + 1;
      if (cycles == 4) trim_start = 1'b0;
    end
    if (!trim_done) $fatal(1, "trim_loop_tb: no trim_done after %0d cycles", cycles);

    $display("trim_code = %0d", trim_code);
    $display("trim_cycles = %0d", cycles);
    $finish;
  end

endmodule
