module rx_lms_edge #(
  parameter bit ODD = 1'b0
) (
  input  logic              ck8,
  input  logic              reset_n,
  input  logic              clear,
  input  logic              offset_cal,
  input  logic              scale_mode,
  input  logic              scale_adapt,
  input  logic              derived,
  input  logic              offset_run,
  input  logic              adapt,
  input  logic              coarse,
  input  logic              slow,
  input  logic              taps_zero,
  input  logic              r1_negative,
  input  logic              r2_negative,
  input  logic signed [7:0] g0,
  input  logic [19:0]       data_ext,
  input  logic [15:0]       edge_bits,
  output logic signed [7:0] t_plus,
  output logic signed [7:0] t_minus,
  output logic signed [5:0] g2,
  output logic signed [5:0] g3,
  output logic signed [7:0] cal_plus,
  output logic signed [7:0] cal_minus,
  output logic signed [7:0] offset,
  output logic signed [9:0] g1,
  output logic [8:0]        scale,
  output logic              search_at_rail,
  output logic              scale_ok
);

  localparam int TF = 6;
  localparam int HF = 8;
  localparam int W = 16;

  typedef logic signed [W-1:0] acc_t;

  localparam acc_t THRESHOLD_LIMIT = acc_t'(127 << TF);
  localparam acc_t TAP_LIMIT       = acc_t'(31 << HF);
  localparam acc_t THRESHOLD_HALF  = acc_t'(1 << (TF - 1));
  localparam acc_t TAP_HALF        = acc_t'(1 << (HF - 1));

  // bits of this path in a word
  localparam logic [15:0] PATH = ODD ? 16'haaaa : 16'h5555;

  acc_t cal_plus_acc, cal_minus_acc;
  acc_t search_plus_acc, search_minus_acc;
  acc_t offset_acc;
  acc_t g2_acc, g3_acc;

  function automatic logic signed [7:0] clamp8(input logic signed [11:0] value);
    if (value > 127)       clamp8 = 8'sd127;
    else if (value < -127) clamp8 = -8'sd127;
    else                   clamp8 = 8'(value);
  endfunction

  function automatic logic [11:0] excess(input logic signed [11:0] value);
    if (value > 127)       excess = 12'(value - 127);
    else if (value < -127) excess = 12'(-127 - value);
    else                   excess = '0;
  endfunction

  // g1 = -(r1 g2 + r2 g3) x scale + g0, scale with 5 fraction bits
  function automatic logic signed [11:0] g1_of(input logic signed [5:0] tap2, input logic signed [5:0] tap3,
                                               input logic r1, input logic r2, input logic [8:0] ratio,
                                               input logic signed [7:0] trim);
    logic signed [7:0]  sum;
    logic signed [16:0] product;
    sum     = (r1 ? -8'(tap2) : 8'(tap2)) + (r2 ? -8'(tap3) : 8'(tap3));
    product = 17'(sum) * $signed({8'd0, ratio});
    return 12'(trim) - 12'((product + 17'sd16) >>> 5);
  endfunction

  // codes, rounded half up
  logic signed [9:0] offset_code, search_plus_code, search_minus_code;
  logic signed [5:0] g2_code, g3_code;

  assign cal_plus          = 8'((cal_plus_acc + THRESHOLD_HALF) >>> TF);
  assign cal_minus         = 8'((cal_minus_acc + THRESHOLD_HALF) >>> TF);
  assign search_plus_code  = 10'((search_plus_acc + THRESHOLD_HALF) >>> TF);
  assign search_minus_code = 10'((search_minus_acc + THRESHOLD_HALF) >>> TF);
  assign offset_code       = 10'((offset_acc + THRESHOLD_HALF) >>> TF);
  assign g2_code           = 6'((g2_acc + TAP_HALF) >>> HF);
  assign g3_code           = 6'((g3_acc + TAP_HALF) >>> HF);

  // thresholds of the present codes
  // g1 is registered, so the X thresholds follow a tap code one word later and the product stays
  // out of the threshold, offset and rail paths
  logic signed [11:0] g1_now, plus_now, minus_now;

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) g1_now <= '0;
    else          g1_now <= derived ? g1_of(g2_code, g3_code, r1_negative, r2_negative, scale, g0) : 12'sd0;

  assign plus_now  = 12'(cal_plus) + 12'(offset_code) + g1_now;
  assign minus_now = 12'(cal_minus) + 12'(offset_code) - g1_now;
  assign g1        = 10'(g1_now);
  assign offset    = (offset_code > 127) ? 8'sd127 : (offset_code < -127) ? -8'sd127 : 8'(offset_code);

  assign t_plus  = scale_mode ? 8'(search_plus_code) : clamp8(plus_now);
  assign t_minus = scale_mode ? 8'(search_minus_code) : clamp8(minus_now);
  assign g2      = scale_mode ? 6'sd31 : taps_zero ? 6'sd0 : g2_code;
  assign g3      = (scale_mode || taps_zero) ? 6'sd0 : g3_code;

  // the offset loop saturates where either X threshold reaches full scale, and within +-254 codes
  // the limits are registered, a word behind the thresholds
  acc_t offset_low, offset_high;

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      offset_low  <= '0;
      offset_high <= '0;
    end else begin : limits
      int lowest, highest;

      lowest  = (int'(plus_now) < int'(minus_now)) ? int'(plus_now) : int'(minus_now);
      highest = (int'(plus_now) > int'(minus_now)) ? int'(plus_now) : int'(minus_now);
      lowest  = -127 - (lowest - int'(offset_code));
      highest = 127 - (highest - int'(offset_code));
      if (lowest < -254)  lowest = -254;
      if (highest > 254)  highest = 254;
      offset_low  <= acc_t'(lowest * (1 << TF));
      offset_high <= acc_t'(highest * (1 << TF));
    end

  // tap scale: both searched thresholds sit 31 x scale from their calibrated codes
  logic signed [15:0] distance;

  assign distance       = (16'(cal_plus) - 16'(search_plus_code)) + (16'(search_minus_code) - 16'(cal_minus));
  assign scale_ok       = distance >= 4;
  assign search_at_rail = (search_plus_code >= 127) || (search_plus_code <= -127)
                       || (search_minus_code >= 127) || (search_minus_code <= -127);

  // steps of 1/4 coarse, 1/16 and 1/64 slow for thresholds, 1/64 and 1/256 slow for taps
  logic [2:0] threshold_shift, tap_shift;

  assign threshold_shift = coarse ? 3'd4 : slow ? 3'd0 : 3'd2;
  assign tap_shift       = slow ? 3'd0 : 3'd2;

  // g2 and g3 move together only when g1 and both X thresholds stay in range, or come closer to it.
  // The test takes a product and three sums, too deep for one word, so it runs over a window of
  // four words: the votes of a window are summed, the candidate taps formed in slot 0, their g1 in
  // slot 1 and the excess in slot 2, and the candidate is kept in slot 3. The taps do not move inside
  // a window, so every stage sees the same present codes.
  logic [1:0]         slot;
  logic               adapt_votes, candidate_valid, taps_accepted;
  acc_t               vote2, vote3, window2, window3;
  acc_t               g2_candidate, g3_candidate;
  logic signed [11:0] g1_candidate;
  logic [13:0]        excess_candidate, excess_present;
  logic signed [5:0]  g2_candidate_code, g3_candidate_code;

  assign g2_candidate_code = 6'((g2_candidate + TAP_HALF) >>> HF);
  assign g3_candidate_code = 6'((g3_candidate + TAP_HALF) >>> HF);

  // votes of the edges between unequal bits, a word late
  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      vote2       <= '0;
      vote3       <= '0;
      adapt_votes <= 1'b0;
    end else begin : votes
      logic [15:0] transitions, agree;
      logic [31:0] ballot;

      transitions = PATH & (data_ext[18:3] ^ data_ext[19:4]);
      agree       = ~(edge_bits ^ data_ext[17:2]);
      ballot      = {transitions & agree, ~transitions | agree};
      vote2       <= adapt ? acc_t'($countones(ballot) - 16) <<< tap_shift : '0;

      agree       = ~(edge_bits ^ data_ext[16:1]);
      ballot      = {transitions & agree, ~transitions | agree};
      vote3       <= adapt ? acc_t'($countones(ballot) - 16) <<< tap_shift : '0;
      adapt_votes <= adapt;
    end

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      slot             <= '0;
      window2          <= '0;
      window3          <= '0;
      g2_candidate     <= '0;
      g3_candidate     <= '0;
      g1_candidate     <= '0;
      excess_candidate <= '0;
      excess_present   <= '0;
      candidate_valid  <= 1'b0;
    end else if (clear || taps_zero || !adapt_votes) begin
      slot             <= '0;
      window2          <= '0;
      window3          <= '0;
      candidate_valid  <= 1'b0;
    end else begin : window
      acc_t sum;

      slot    <= slot + 2'd1;
      window2 <= ((slot == 2'd0) ? '0 : window2) + vote2;
      window3 <= ((slot == 2'd0) ? '0 : window3) + vote3;

      case (slot)
        2'd0: begin
          sum = g2_acc + window2;
          g2_candidate <= (sum > TAP_LIMIT) ? TAP_LIMIT : (sum < -TAP_LIMIT) ? -TAP_LIMIT : sum;
          sum = g3_acc + window3;
          g3_candidate <= (sum > TAP_LIMIT) ? TAP_LIMIT : (sum < -TAP_LIMIT) ? -TAP_LIMIT : sum;
          candidate_valid <= 1'b1;
        end
        2'd1: g1_candidate <= g1_of(g2_candidate_code, g3_candidate_code, r1_negative, r2_negative, scale, g0);
        2'd2: begin
          excess_candidate <= 14'(excess(g1_candidate))
                            + 14'(excess(12'(cal_plus) + 12'(offset_code) + g1_candidate))
                            + 14'(excess(12'(cal_minus) + 12'(offset_code) - g1_candidate));
          excess_present   <= 14'(excess(g1_now)) + 14'(excess(plus_now)) + 14'(excess(minus_now));
        end
        default: ;
      endcase
    end

  assign taps_accepted = adapt && candidate_valid && slot == 2'd3
                      && ((excess_candidate == 0) || (excess_candidate < excess_present));

  // a vote adds +1 for every chosen edge that agrees and -1 for every one that does not, which is the
  // count of ones in {chosen & agree, ~(chosen & ~agree)} less 16. data_ext[i + 3] is d(m + i) and
  // edge_bits[i] the edge before it. $countones is only given plain variables, because Icarus 13
  // miscounts an expression argument.
  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      cal_plus_acc     <= '0;
      cal_minus_acc    <= '0;
      search_plus_acc  <= '0;
      search_minus_acc <= '0;
      offset_acc       <= '0;
      g2_acc           <= '0;
      g3_acc           <= '0;
      scale            <= '0;
    end else if (clear) begin
      cal_plus_acc     <= '0;
      cal_minus_acc    <= '0;
      search_plus_acc  <= '0;
      search_minus_acc <= '0;
      offset_acc       <= '0;
      g2_acc           <= '0;
      g3_acc           <= '0;
      scale            <= '0;
    end else begin : update
      logic [15:0]        chosen;
      logic [31:0]        ballot;
      acc_t               sum;

      if (offset_cal) begin
        chosen = PATH & data_ext[18:3];
        ballot = {chosen & edge_bits, ~chosen | edge_bits};
        sum    = cal_plus_acc + (acc_t'($countones(ballot) - 16) <<< threshold_shift);
        if (sum > THRESHOLD_LIMIT)       cal_plus_acc <= THRESHOLD_LIMIT;
        else if (sum < -THRESHOLD_LIMIT) cal_plus_acc <= -THRESHOLD_LIMIT;
        else                             cal_plus_acc <= sum;

        chosen = PATH & ~data_ext[18:3];
        ballot = {chosen & edge_bits, ~chosen | edge_bits};
        sum    = cal_minus_acc + (acc_t'($countones(ballot) - 16) <<< threshold_shift);
        if (sum > THRESHOLD_LIMIT)       cal_minus_acc <= THRESHOLD_LIMIT;
        else if (sum < -THRESHOLD_LIMIT) cal_minus_acc <= -THRESHOLD_LIMIT;
        else                             cal_minus_acc <= sum;
      end

      if (!scale_mode) begin
        search_plus_acc  <= cal_plus_acc;
        search_minus_acc <= cal_minus_acc;
      end else if (scale_adapt) begin
        chosen = PATH & data_ext[18:3] & data_ext[17:2];
        ballot = {chosen & edge_bits, ~chosen | edge_bits};
        sum    = search_plus_acc + (acc_t'($countones(ballot) - 16) <<< threshold_shift);
        if (sum > THRESHOLD_LIMIT)       search_plus_acc <= THRESHOLD_LIMIT;
        else if (sum < -THRESHOLD_LIMIT) search_plus_acc <= -THRESHOLD_LIMIT;
        else                             search_plus_acc <= sum;

        chosen = PATH & ~data_ext[18:3] & ~data_ext[17:2];
        ballot = {chosen & edge_bits, ~chosen | edge_bits};
        sum    = search_minus_acc + (acc_t'($countones(ballot) - 16) <<< threshold_shift);
        if (sum > THRESHOLD_LIMIT)       search_minus_acc <= THRESHOLD_LIMIT;
        else if (sum < -THRESHOLD_LIMIT) search_minus_acc <= -THRESHOLD_LIMIT;
        else                             search_minus_acc <= sum;
      end
      // distance / 62 with 5 fraction bits is distance x 33 / 64
      if (scale_mode) scale <= (distance > 0) ? 9'((distance * 16'sd33 + 16'sd32) >>> 6) : 9'd0;

      // the offset learns from the edges between unequal bits
      if (offset_run) begin
        chosen = PATH & (data_ext[18:3] ^ data_ext[19:4]);
        ballot = {chosen & edge_bits, ~chosen | edge_bits};
        sum    = offset_acc + (acc_t'($countones(ballot) - 16) <<< threshold_shift);
        if (sum > offset_high)     offset_acc <= offset_high;
        else if (sum < offset_low) offset_acc <= offset_low;
        else                       offset_acc <= sum;
      end

      if (taps_zero) begin
        g2_acc <= '0;
        g3_acc <= '0;
      end else if (taps_accepted) begin
        g2_acc <= g2_candidate;
        g3_acc <= g3_candidate;
      end
    end

endmodule
