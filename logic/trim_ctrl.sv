// ------------------------------------------------------------------------------
// trim_ctrl.sv  gain trim search of the modulator
// ------------------------------------------------------------------------------
module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_start,
  input  logic [4:0] trim_word,
  input  logic       bitstream,
  output logic       trim_done,
  output logic [4:0] trim_code,
  output logic [4:0] trim,
  output logic       chop
);

  localparam int                 SETTLE_CYCLES = 64;
  localparam int                 COUNT_CYCLES  = 16384;
  localparam int                 HALF_CYCLES   = SETTLE_CYCLES + COUNT_CYCLES;
  localparam logic signed [15:0] THRESHOLD     = 16'(COUNT_CYCLES / 2 - 8);
  localparam logic [4:0]         NOMINAL_CODE  = 5'd16;
  localparam logic [4:0]         FIRST_BIT     = 5'b10000;

  // ---------------------------------------------------------------- reset synchroniser
  // Asserted asynchronously and released on a clock edge, so that every
  // register leaves reset in the same cycle.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ---------------------------------------------------------------- start edge
  // The synchroniser and the edge register reset high, so that a trim_start
  // held high through reset starts nothing.
  logic [1:0] start_sync;
  logic       start_last;
  logic       start_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync <= 2'b11;
      start_last <= 1'b1;
    end else begin
      start_sync <= {start_sync[0], trim_start};
      start_last <= start_sync[1];
    end

  assign start_edge = start_sync[1] & ~start_last;

  // ---------------------------------------------------------------- search state
  logic               busy,        busy_next;
  logic               done,        done_next;
  logic               chop_level,  chop_next;
  logic [4:0]         code,        code_next;
  logic [4:0]         trial_bit,   trial_bit_next;
  logic [14:0]        cycle,       cycle_next;
  logic signed [15:0] difference,  difference_next;
  logic [4:0]         trim_next;

  logic               counting;
  logic signed [15:0] counted;

  // Ones count up with chop low and down with chop high, so the register
  // holds count_low - count_high at the end of the second half.
  always_comb begin
    counting = (cycle >= 15'(SETTLE_CYCLES));
    counted  = difference;
    if (counting && bitstream)
      counted = chop_level ? difference - 16'sd1 : difference + 16'sd1;
  end

  always_comb begin
    busy_next       = busy;
    done_next       = done;
    chop_next       = chop_level;
    code_next       = code;
    trial_bit_next  = trial_bit;
    cycle_next      = cycle;
    difference_next = difference;

    if (start_edge) begin
      busy_next       = 1'b1;
      done_next       = 1'b0;
      chop_next       = 1'b0;
      code_next       = 5'd0;
      trial_bit_next  = FIRST_BIT;
      cycle_next      = 15'd0;
      difference_next = 16'sd0;
    end else if (busy) begin
      difference_next = counted;
      cycle_next      = cycle + 15'd1;

      if (cycle == 15'(HALF_CYCLES - 1)) begin
        cycle_next = 15'd0;
        chop_next  = ~chop_level;

        // decision at the end of the chop-high half
        if (chop_level) begin
          difference_next = 16'sd0;
          if (counted > THRESHOLD)
            code_next = code | trial_bit;
          trial_bit_next = trial_bit >> 1;
          if (trial_bit == 5'b00001) begin
            busy_next = 1'b0;
            done_next = 1'b1;
          end
        end
      end
    end

    trim_next = busy_next ? (code_next | trial_bit_next) : trim_word;
  end

  // ---------------------------------------------------------------- registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      busy       <= 1'b0;
      done       <= 1'b0;
      chop_level <= 1'b0;
      code       <= 5'd0;
      trial_bit  <= 5'd0;
      cycle      <= 15'd0;
      difference <= 16'sd0;
      trim       <= NOMINAL_CODE;
    end else begin
      busy       <= busy_next;
      done       <= done_next;
      chop_level <= chop_next;
      code       <= code_next;
      trial_bit  <= trial_bit_next;
      cycle      <= cycle_next;
      difference <= difference_next;
      trim       <= trim_next;
    end

  // ---------------------------------------------------------------- outputs
  assign trim_done = done;
  assign trim_code = code;
  assign chop      = chop_level;

endmodule
