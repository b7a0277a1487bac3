module rx_prbs (
  input  logic        ck8,
  input  logic        reset_n,
  input  logic        long_pattern,
  input  logic        clear,
  input  logic [15:0] data,
  output logic        sync,
  output logic [15:0] error_count
);

  // sequence_bits[k] is reference bit m + k - 31, so bits 30:0 come from earlier words
  localparam int LOCK_WORDS = 4;
  localparam int LOSS_WORDS = 4;
  localparam int LOSS_ERRORS = 4;

  logic [30:0] history;
  logic [2:0]  good_words;
  logic [2:0]  bad_words;
  logic        pattern_was_long;

  // generator and checker: received bits seed the reference until it predicts LOCK_WORDS words in a row
  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      history          <= '0;
      sync             <= 1'b0;
      good_words       <= '0;
      bad_words        <= '0;
      pattern_was_long <= 1'b0;
      error_count      <= '0;
    end else begin : check
      logic [46:0] sequence_bits;
      logic [15:0] predicted;
      logic [15:0] mismatch;
      logic [4:0]  mismatch_count;
      logic [16:0] error_sum;
      logic        clean;

      sequence_bits = {data, history};
      if (long_pattern) begin
        predicted = sequence_bits[18:3] ^ sequence_bits[15:0];
      end else begin
        // in sync the short pattern runs on from its own bits, and each pass gets six more bits right
        predicted = sequence_bits[40:25] ^ sequence_bits[39:24];
        if (sync) begin
          sequence_bits[46:31] = predicted;
          predicted = sequence_bits[40:25] ^ sequence_bits[39:24];
          sequence_bits[46:31] = predicted;
          predicted = sequence_bits[40:25] ^ sequence_bits[39:24];
        end
      end
      if (sync) sequence_bits[46:31] = predicted;
      mismatch       = data ^ predicted;
      mismatch_count = 5'($countones(mismatch));

      // an all-zero stream also satisfies the recurrence, so it never counts as clean
      clean = mismatch_count == 0 && |sequence_bits[46:16];

      history          <= sequence_bits[46:16];
      pattern_was_long <= long_pattern;
      if (long_pattern != pattern_was_long) begin
        sync       <= 1'b0;
        good_words <= '0;
        bad_words  <= '0;
      end else if (!sync) begin
        good_words <= clean ? good_words + 1'b1 : 3'd0;
        if (clean && good_words == 3'(LOCK_WORDS - 1)) begin
          sync      <= 1'b1;
          bad_words <= '0;
        end
      end else begin
        bad_words <= (mismatch_count >= 5'(LOSS_ERRORS)) ? bad_words + 1'b1 : 3'd0;
        if (mismatch_count >= 5'(LOSS_ERRORS) && bad_words == 3'(LOSS_WORDS - 1)) begin
          sync       <= 1'b0;
          good_words <= '0;
        end
      end

      // saturating error counter, counted while in sync
      error_sum = 17'(error_count) + 17'(mismatch_count);
      if (clear)     error_count <= '0;
      else if (sync) error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
    end

endmodule
