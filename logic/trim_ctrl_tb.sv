// ------------------------------------------------------------------------------
// trim_ctrl_tb.sv  trim search of trim_ctrl around the loop model
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_ctrl_tb;

  localparam int  SETTLE_CYCLES  = 64;
  localparam int  COUNT_CYCLES   = 16384;
  localparam int  HALF_CYCLES    = SETTLE_CYCLES + COUNT_CYCLES;
  localparam int  SEGMENTS       = 10;
  localparam int  SEARCH_CYCLES  = SEGMENTS * HALF_CYCLES;
  localparam int  START_LATENCY  = 4;
  localparam int  THRESHOLD      = COUNT_CYCLES / 2 - 8;
  localparam int  NOMINAL_CODE   = 16;
  localparam int  PARTS          = 13;
  localparam int  FIRST_GAIN_PPT = 970;
  localparam int  GAIN_STEP_PPT  = 5;
  localparam real GAIN_LIMIT_PCT = 0.3;

  // A decision whose ideal difference lies within this many counts of the
  // threshold may go either way, because a count of the model is within
  // about 3 counts of 8192 times the capacitor gain (finite OTA gain takes
  // off about 1.6 of them).
  localparam real RULE_TOLERANCE = 4.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       model_reset = 1'b1;
  logic       trim_start = 1'b0;
  logic [4:0] trim_word = 5'd16;
  logic       bitstream, clipped;
  logic       trim_done, chop;
  logic [4:0] trim_code, trim;
  real        vin = 0.0;
  real        cin_scale = 1.0;
  real        x1, x2;

  trim_ctrl dut (
    .clk, .rst_n, .trim_start, .trim_word, .bitstream,
    .trim_done, .trim_code, .trim, .chop
  );

  modulator_model loop (
    .clk, .reset(model_reset), .vin, .chop, .trim, .cin_scale,
    .bitstream, .x1, .x2, .clipped
  );

  // ---------------------------------------------------------------- parameter file
  real period_ns, vref_v, cin_pf, cref0_pf, trim_branch_ff;

  task automatic read_parameters();
    string  path, line, name;
    integer file, count, found;
    real    value;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "trim_ctrl_tb: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "trim_ctrl_tb: cannot open %s", path);
    found = 0;
    while (!$feof(file)) begin
      count = $fgets(line, file);
      if (count > 0 && line.substr(0, 0) != "#") begin
        count = $sscanf(line, "%s = %f", name, value);
        if      (count != 2)               ;
        else if (name == "period_ns")      begin period_ns      = value; found = found + 1; end
        else if (name == "vref_v")         begin vref_v         = value; found = found + 1; end
        else if (name == "cin_pf")         begin cin_pf         = value; found = found + 1; end
        else if (name == "cref0_pf")       begin cref0_pf       = value; found = found + 1; end
        else if (name == "trim_branch_ff") begin trim_branch_ff = value; found = found + 1; end
      end
    end
    $fclose(file);
    if (found != 5) $fatal(1, "trim_ctrl_tb: %0d of 5 names found in %s", found, path);
  endtask

  // ---------------------------------------------------------------- search rule on capacitor gains
  function automatic real part_gain(input real scale, input int code);
    return scale * cin_pf / (cref0_pf + code * trim_branch_ff * 1e-3);
  endfunction

  function automatic real ideal_difference(input real scale, input int code);
    return 0.5 * COUNT_CYCLES * part_gain(scale, code);
  endfunction

  function automatic int rule_code(input real scale);
    int code;
    code = 0;
    for (int bit_value = 16; bit_value >= 1; bit_value = bit_value / 2)
      if (ideal_difference(scale, code | bit_value) > THRESHOLD) code = code | bit_value;
    return code;
  endfunction

  function automatic real rule_margin(input real scale);
    int  code;
    real margin, distance;
    code = 0;
    margin = COUNT_CYCLES;
    for (int bit_value = 16; bit_value >= 1; bit_value = bit_value / 2) begin
      distance = ideal_difference(scale, code | bit_value) - THRESHOLD;
      if (distance > 0.0) code = code | bit_value;
      if (distance < 0.0) distance = -distance;
      if (distance < margin) margin = distance;
    end
    return margin;
  endfunction

  // every decision of the code agrees with the rule, or lies within the tolerance
  function automatic bit rule_allows(input real scale, input int code);
    int  upper;
    real distance;
    upper = 0;
    for (int bit_value = 16; bit_value >= 1; bit_value = bit_value / 2) begin
      distance = ideal_difference(scale, upper | bit_value) - THRESHOLD;
      if ((code & bit_value) != 0 && distance < -RULE_TOLERANCE) return 1'b0;
      if ((code & bit_value) == 0 && distance > RULE_TOLERANCE) return 1'b0;
      upper = upper | (code & bit_value);
    end
    return 1'b1;
  endfunction

  // ---------------------------------------------------------------- failures
  integer failures = 0;
  integer part_failures;

  task automatic fail(input string message);
    failures = failures + 1;
    part_failures = part_failures + 1;
    $display("miss: %s", message);
  endtask

  // ---------------------------------------------------------------- clock
  initial begin
    read_parameters();
    forever begin
      #(period_ns / 2.0) clk = 1'b1;
      #(period_ns / 2.0) clk = 1'b0;
    end
  end

  // ---------------------------------------------------------------- reference count of the search
  // Read at the rising edge, every signal holds the value of the cycle that
  // ends there, as trim_ctrl sees it. A change of chop, or the rise of
  // trim_done, shows that a half ended on the edge before, so the last
  // COUNT_CYCLES samples are the ones that half counted. After a trial code
  // that the counts do not give, the reference follows trim_ctrl, so that
  // one wrong decision is reported once.
  logic             searching = 1'b0;
  logic             window [COUNT_CYCLES];
  integer           window_index = 0;
  integer           window_sum = 0;
  integer           cycle_count = 0;
  integer           segment, segment_start;
  integer           count_low, reference_code, reference_bit;
  logic             chop_seen, done_seen;
  logic [4:0]       trim_seen;

  initial for (int i = 0; i < COUNT_CYCLES; i++) window[i] = 1'b0;

  always @(posedge clk) begin
    cycle_count = cycle_count + 1;

    if (searching && (chop !== chop_seen || (trim_done === 1'b1 && done_seen !== 1'b1))) begin
      if (segment > 0 && cycle_count - segment_start != HALF_CYCLES)
        fail($sformatf("half %0d lasted %0d cycles", segment + 1, cycle_count - segment_start));
      if (chop_seen !== segment[0])
        fail($sformatf("chop %b in half %0d", chop_seen, segment + 1));
      if (trim_seen !== 5'(reference_code | reference_bit)) begin
        fail($sformatf("trim %0d in half %0d, the counts give %0d", trim_seen, segment + 1,
                       reference_code | reference_bit));
        reference_code = trim_seen & ~reference_bit;
      end
      if (segment[0] == 1'b0) begin
        count_low = window_sum;
      end else begin
        if (count_low - window_sum > THRESHOLD) reference_code = reference_code | reference_bit;
        reference_bit = reference_bit / 2;
      end
      segment = segment + 1;
      segment_start = cycle_count;
      if (trim_done === 1'b1) searching = 1'b0;
    end

    chop_seen = chop;
    done_seen = trim_done;
    trim_seen = trim;

    window_sum = window_sum + (bitstream === 1'b1) - window[window_index];
    window[window_index] = (bitstream === 1'b1);
    window_index = (window_index + 1) % COUNT_CYCLES;
  end

  // ---------------------------------------------------------------- one part
  // A part is named by its gain at the nominal code, from 0.97 to 1.03.
  task automatic trim_part(input real untrimmed);
    integer waited, expected, ones_positive, ones_negative;
    real    scale, gain_error_pct, measured_pct, margin;
    string  verdict;

    part_failures = 0;
    scale = untrimmed * (cref0_pf + NOMINAL_CODE * trim_branch_ff * 1e-3) / cin_pf;
    cin_scale = scale;
    @(negedge clk) model_reset = 1'b1;
    repeat (4) @(negedge clk);
    model_reset = 1'b0;
    vin = 0.5 * vref_v;
    repeat (4) @(negedge clk);

    // tester starts the search
    segment = 0;
    reference_code = 0;
    reference_bit = 16;
    chop_seen = chop;
    done_seen = trim_done;
    trim_seen = trim;
    searching = 1'b1;
    trim_start = 1'b1;
    waited = 0;
    while (trim_done !== 1'b0 && waited < START_LATENCY) begin
      @(negedge clk) waited = waited + 1;
    end
    if (trim_done !== 1'b0) fail("trim_done still high after trim_start");
    while (trim_done !== 1'b1 && waited < SEARCH_CYCLES + START_LATENCY) begin
      @(negedge clk) waited = waited + 1;
      if (waited == 8) trim_start = 1'b0;
      if (chop !== 1'b0 && chop !== 1'b1) fail("chop unknown during the search");
    end
    @(negedge clk);
    searching = 1'b0;

    // search length and result
    if (trim_done !== 1'b1) begin
      fail($sformatf("no trim_done after %0d cycles", waited));
      rst_n = 1'b0;
      @(negedge clk) rst_n = 1'b1;
    end else if (waited < SEARCH_CYCLES || waited > SEARCH_CYCLES + START_LATENCY) begin
      fail($sformatf("search took %0d cycles", waited));
    end
    if (segment != SEGMENTS) fail($sformatf("%0d halves counted", segment));
    if (trim_code !== 5'(reference_code))
      fail($sformatf("trim_code %0d, the counts give %0d", trim_code, reference_code));

    expected = rule_code(scale);
    margin = rule_margin(scale);
    if (trim_code !== 5'(expected) && !rule_allows(scale, trim_code))
      fail($sformatf("trim_code %0d, the rule gives %0d", trim_code, expected));
    if (untrimmed == 1.0 && trim_code !== 5'(NOMINAL_CODE))
      fail($sformatf("trim_code %0d on the exact part", trim_code));
    gain_error_pct = 100.0 * (part_gain(scale, trim_code) - 1.0);
    if (gain_error_pct > GAIN_LIMIT_PCT || gain_error_pct < -GAIN_LIMIT_PCT)
      fail($sformatf("gain error %.3f %% at code %0d", gain_error_pct, trim_code));

    // tester writes the code back, trim lines follow trim_word
    trim_word = trim_code;
    repeat (2) @(negedge clk);
    ones_positive = 0;
    ones_negative = 0;
    for (int half = 0; half < 2; half++) begin
      vin = (half == 0 ? 0.5 : -0.5) * vref_v;
      for (int n = 0; n < HALF_CYCLES; n++) begin
        @(negedge clk);
        if (trim !== trim_word) fail($sformatf("trim %0d against trim_word %0d", trim, trim_word));
        if (chop !== 1'b0) fail("chop not low after the search");
        if (trim_done !== 1'b1) fail("trim_done fell before the next trim_start");
        if (n >= SETTLE_CYCLES && bitstream === 1'b1) begin
          if (half == 0) ones_positive = ones_positive + 1;
          else           ones_negative = ones_negative + 1;
        end
      end
    end
    measured_pct = 100.0 * ((ones_positive - ones_negative) / (0.5 * COUNT_CYCLES) - 1.0);
    if (measured_pct > GAIN_LIMIT_PCT || measured_pct < -GAIN_LIMIT_PCT)
      fail($sformatf("measured gain error %.3f %% at code %0d", measured_pct, trim_code));

    verdict = (part_failures == 0) ? "pass" : "miss";
    $display("part %.3f  cin_scale %.5f  code %2d  counts %2d  rule %2d (margin %5.1f)  gain error %+.3f %%  measured %+.3f %%  %s",
             untrimmed, scale, trim_code, reference_code, expected, margin, gain_error_pct, measured_pct, verdict);
  endtask

  // ---------------------------------------------------------------- sequence
  initial begin
    #1;
    repeat (8) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    if (trim !== trim_word || chop !== 1'b0 || trim_done !== 1'b0)
      fail("outputs after reset do not follow trim_word");

    for (int k = 0; k < PARTS; k++)
      trim_part((FIRST_GAIN_PPT + k * GAIN_STEP_PPT) / 1000.0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
