// ------------------------------------------------------------------------------
// model_tb.sv  stimulus and bit record for the loop model
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module model_tb;

  logic       clk = 1'b0;
  logic       reset = 1'b1;
  logic       chop;
  logic [4:0] trim;
  real        vin = 0.0;
  logic       bitstream, clipped;
  real        x1, x2;

  modulator_model dut (
    .clk, .reset, .vin, .chop, .trim, .cin_scale(1.0),
    .bitstream, .x1, .x2, .clipped
  );

  // ---------------------------------------------------------------- stimulus
  // A tone sits on bin tone_bin of the recorded cycles and runs through the
  // lead-in too, so the record starts on a settled loop. The last history
  // cycles of the lead-in are written ahead of the record for the decimator.
  // Bits go out 64 to a line, earliest first, and the last line holds the
  // rest, because an $fwrite for every bit cost a tenth of the simulation.
  initial begin
    string  mode, bits_path;
    real    level, vref, period, phase;
    integer lead, history, cycles, tone_bin, chop_arg, trim_arg, file, ones, clipped_cycles, count_from;
    real    peak1, peak2, square1, square2;
    logic [63:0] word;
    integer      filled;

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=tone|dc");
    if (!$value$plusargs("level=%f", level)) $fatal(1, "model_tb: no +level=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: no +cycles=");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model_tb: no +bits=FILE");
    if (!$value$plusargs("lead=%d", lead)) lead = 0;
    if (!$value$plusargs("history=%d", history)) history = 0;
    if (!$value$plusargs("tone_bin=%d", tone_bin)) tone_bin = 5;
    if (!$value$plusargs("trim=%d", trim_arg)) trim_arg = 16;
    if (!$value$plusargs("chop=%d", chop_arg)) chop_arg = 0;
    if (!$value$plusargs("count_from=%d", count_from)) count_from = 0;
    if (mode != "tone" && mode != "dc") $fatal(1, "model_tb: unknown mode %s", mode);
    if (count_from < 0 || count_from >= cycles) $fatal(1, "model_tb: count_from %0d outside the record", count_from);
    if (history < 0 || history > lead) $fatal(1, "model_tb: history %0d outside the lead of %0d", history, lead);
    trim = trim_arg[4:0];
    chop = chop_arg[0];

    #1;
    vref = dut.vref_v;
    period = dut.period_ns;
    file = $fopen(bits_path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", bits_path);

    word = '0;
    filled = 0;
    ones = 0;
    clipped_cycles = 0;
    peak1 = 0.0;
    peak2 = 0.0;
    square1 = 0.0;
    square2 = 0.0;
    reset = 1'b0;
    for (integer n = -lead; n < cycles; n++) begin
      if (mode == "tone") begin
        phase = 2.0 * 3.14159265358979 * tone_bin * ((n % cycles + cycles) % cycles) / cycles;
        vin = level * vref * $sin(phase);
      end else begin
        vin = level * vref;
      end
      #(period / 2.0) clk = 1'b1;
      #(period / 2.0) clk = 1'b0;
      if (n >= -history) begin
        word = {word[62:0], bitstream};
        filled = filled + 1;
        if (filled == 64) begin
          $fwrite(file, "%b\n", word);
          filled = 0;
        end
      end
      if (n >= 0) begin
        ones = ones + bitstream;
        if (clipped) clipped_cycles = clipped_cycles + 1;
        if ((x1 < 0 ? -x1 : x1) > peak1) peak1 = (x1 < 0 ? -x1 : x1);
        if ((x2 < 0 ? -x2 : x2) > peak2) peak2 = (x2 < 0 ? -x2 : x2);
      end
      if (n >= count_from) begin
        square1 = square1 + x1 * x1;
        square2 = square2 + x2 * x2;
      end
    end
    if (filled > 0) begin
      for (integer k = filled - 1; k >= 0; k--) $fwrite(file, "%0d", word[k]);
      $fwrite(file, "\n");
    end
    $fclose(file);
    $display("ones = %0d", ones);
    $display("clipped_cycles = %0d", clipped_cycles);
    $display("x1_peak_v = %.6f", peak1);
    $display("x2_peak_v = %.6f", peak2);
    $display("x1_rms_v = %.6f", $sqrt(square1 / (cycles - count_from)));
    $display("x2_rms_v = %.6f", $sqrt(square2 / (cycles - count_from)));
    $finish;
  end

endmodule
