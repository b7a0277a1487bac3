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

  acc_t cal_plus_acc, cal_minus_acc;
  logic signed [9:0]  search_plus_code, search_minus_code;
  logic signed [15:0] distance;
  logic [8:0]         scale_measured;
  acc_t search_plus_acc, search_minus_acc;
  acc_t offset_acc;
  acc_t g2_acc, g3_acc;

  function automatic acc_t saturate(input acc_t value, input acc_t low, input acc_t high);
    if (value > high)     saturate = high;
    else if (value < low) saturate = low;
    else                  saturate = value;
  endfunction

  function automatic logic signed [9:0] code_of(input acc_t value, input int fraction);
    acc_t rounded;
    rounded = (value + (acc_t'(1) <<< (fraction - 1))) >>> fraction;
    code_of = 10'(rounded);
  endfunction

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

  // votes of this path's edges in the word
  logic signed [4:0] vote_plus, vote_minus, vote_search_plus, vote_search_minus;
  logic signed [4:0] vote_offset, vote_g2, vote_g3;
  logic              d0, d1, d2, next, x;

  always_comb begin
    vote_plus         = '0;
    vote_minus        = '0;
    vote_search_plus  = '0;
    vote_search_minus = '0;
    vote_offset       = '0;
    vote_g2           = '0;
    vote_g3           = '0;
    for (int i = int'(ODD); i < 16; i += 2) begin
      next = data_ext[i + 4];
      d0   = data_ext[i + 3];
      d1   = data_ext[i + 2];
      d2   = data_ext[i + 1];
      x    = edge_bits[i];
      if (d0) vote_plus  = vote_plus + (x ? 5'sd1 : -5'sd1);
      else    vote_minus = vote_minus + (x ? 5'sd1 : -5'sd1);
      if (d0 && d1)   vote_search_plus  = vote_search_plus + (x ? 5'sd1 : -5'sd1);
      if (!d0 && !d1) vote_search_minus = vote_search_minus + (x ? 5'sd1 : -5'sd1);
      if (d0 != next) begin
        vote_offset = vote_offset + (x ? 5'sd1 : -5'sd1);
        vote_g2     = vote_g2 + ((x == d1) ? 5'sd1 : -5'sd1);
        vote_g3     = vote_g3 + ((x == d2) ? 5'sd1 : -5'sd1);
      end
    end
  end

  function automatic acc_t threshold_move(input logic signed [4:0] vote, input logic coarse_step,
                                         input logic slow_step);
    if (coarse_step)    return acc_t'(vote) <<< 4;
    else if (slow_step) return acc_t'(vote);
    else                return acc_t'(vote) <<< 2;
  endfunction

  function automatic acc_t tap_move(input logic signed [4:0] vote, input logic slow_step);
    return slow_step ? acc_t'(vote) : acc_t'(vote) <<< 2;
  endfunction

  // codes of the present state
  logic signed [9:0]  g2_code, g3_code, offset_code;
  logic signed [11:0] g1_now, plus_now, minus_now;

  always_comb begin
    cal_plus    = 8'(code_of(cal_plus_acc, TF));
    cal_minus   = 8'(code_of(cal_minus_acc, TF));
    offset_code = code_of(offset_acc, TF);
    offset      = clamp8(12'(offset_code));
    g2_code     = code_of(g2_acc, HF);
    g3_code     = code_of(g3_acc, HF);
    g1_now      = derived ? g1_of(6'(g2_code), 6'(g3_code), r1_negative, r2_negative, scale, g0) : 12'sd0;
    g1          = 10'(g1_now);
    plus_now    = 12'(cal_plus) + 12'(offset_code) + g1_now;
    minus_now   = 12'(cal_minus) + 12'(offset_code) - g1_now;
  end

  // the offset loop saturates where either X threshold reaches full scale, and within +-254 codes
  acc_t offset_low, offset_high;
  int   lowest, highest;

  always_comb begin
    lowest  = (int'(plus_now) < int'(minus_now)) ? int'(plus_now) : int'(minus_now);
    highest = (int'(plus_now) > int'(minus_now)) ? int'(plus_now) : int'(minus_now);
    lowest  = -127 - (lowest - int'(offset_code));
    highest = 127 - (highest - int'(offset_code));
    if (lowest < -254)  lowest = -254;
    if (highest > 254)  highest = 254;
    offset_low  = acc_t'(lowest * (1 << TF));
    offset_high = acc_t'(highest * (1 << TF));
  end

  // g2 and g3 move together only when g1 and both X thresholds stay in range, or come closer to it
  acc_t               g2_next, g3_next;
  logic signed [11:0] g1_next;
  logic [13:0]        excess_now, excess_next;
  logic               taps_accepted;

  always_comb begin
    g2_next     = saturate(g2_acc + tap_move(vote_g2, slow), -acc_t'(31 << HF), acc_t'(31 << HF));
    g3_next     = saturate(g3_acc + tap_move(vote_g3, slow), -acc_t'(31 << HF), acc_t'(31 << HF));
    g1_next     = g1_of(6'(code_of(g2_next, HF)), 6'(code_of(g3_next, HF)), r1_negative, r2_negative, scale, g0);
    excess_now  = 14'(excess(g1_now)) + 14'(excess(plus_now)) + 14'(excess(minus_now));
    excess_next = 14'(excess(g1_next))
                + 14'(excess(12'(cal_plus) + 12'(offset_code) + g1_next))
                + 14'(excess(12'(cal_minus) + 12'(offset_code) - g1_next));
    taps_accepted = (excess_next == 0) || (excess_next < excess_now);
  end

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
    end else begin
      if (offset_cal) begin
        cal_plus_acc  <= saturate(cal_plus_acc + threshold_move(vote_plus, coarse, slow), -acc_t'(127 << TF), acc_t'(127 << TF));
        cal_minus_acc <= saturate(cal_minus_acc + threshold_move(vote_minus, coarse, slow), -acc_t'(127 << TF), acc_t'(127 << TF));
      end

      if (!scale_mode) begin
        search_plus_acc  <= cal_plus_acc;
        search_minus_acc <= cal_minus_acc;
      end else if (scale_adapt) begin
        search_plus_acc  <= saturate(search_plus_acc + threshold_move(vote_search_plus, coarse, slow),
                                     -acc_t'(127 << TF), acc_t'(127 << TF));
        search_minus_acc <= saturate(search_minus_acc + threshold_move(vote_search_minus, coarse, slow),
                                     -acc_t'(127 << TF), acc_t'(127 << TF));
      end
      if (scale_mode) scale <= scale_measured;

      if (offset_run)
        offset_acc <= saturate(offset_acc + threshold_move(vote_offset, coarse, slow), offset_low, offset_high);

      if (taps_zero) begin
        g2_acc <= '0;
        g3_acc <= '0;
      end else if (adapt && taps_accepted) begin
        g2_acc <= g2_next;
        g3_acc <= g3_next;
      end
    end

  // tap scale: both searched thresholds sit 31 x scale from their calibrated codes
  always_comb begin
    search_plus_code  = code_of(search_plus_acc, TF);
    search_minus_code = code_of(search_minus_acc, TF);
    distance = (16'(cal_plus) - 16'(search_plus_code)) + (16'(search_minus_code) - 16'(cal_minus));
    // distance / 62 with 5 fraction bits is distance x 33 / 64
    scale_measured = (distance > 0) ? 9'((distance * 16'sd33 + 16'sd32) >>> 6) : 9'd0;
    scale_ok       = distance >= 4;
    search_at_rail = (search_plus_code >= 127) || (search_plus_code <= -127)
                  || (search_minus_code >= 127) || (search_minus_code <= -127);
  end

  always_comb begin
    if (scale_mode) begin
      t_plus  = 8'(search_plus_code);
      t_minus = 8'(search_minus_code);
      g2      = 6'sd31;
      g3      = 6'sd0;
    end else begin
      t_plus  = clamp8(plus_now);
      t_minus = clamp8(minus_now);
      g2      = taps_zero ? 6'sd0 : 6'(g2_code);
      g3      = taps_zero ? 6'sd0 : 6'(g3_code);
    end
  end

endmodule
