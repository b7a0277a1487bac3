module rx_lms_data #(
  parameter bit ODD = 1'b0
) (
  input  logic              ck8,
  input  logic              reset_n,
  input  logic              clear,
  input  logic              offset_cal,
  input  logic              adapt,
  input  logic              coarse,
  input  logic              slow,
  input  logic [1:0]        target,
  input  logic [19:0]       data_ext,
  input  logic [15:0]       error_bits,
  output logic signed [7:0] t_plus,
  output logic signed [7:0] t_minus,
  output logic signed [7:0] t_error,
  output logic signed [5:0] h2,
  output logic signed [5:0] h3,
  output logic signed [7:0] cal_plus,
  output logic signed [7:0] cal_minus,
  output logic signed [7:0] cal_error,
  output logic signed [7:0] level_pp,
  output logic signed [7:0] level_pm,
  output logic signed [7:0] level_mm,
  output logic              level_at_rail
);

  // thresholds and levels carry 6 fraction bits, taps 8
  localparam int TF = 6;
  localparam int HF = 8;
  localparam int W = 16;

  typedef logic signed [W-1:0] acc_t;

  acc_t cal_plus_acc, cal_minus_acc, cal_error_acc;
  acc_t level_acc [3];
  acc_t h2_acc, h3_acc;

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

  function automatic logic signed [7:0] clamp8(input logic signed [10:0] value);
    if (value > 127)       clamp8 = 8'sd127;
    else if (value < -127) clamp8 = -8'sd127;
    else                   clamp8 = 8'(value);
  endfunction

  // votes of this path's bits in the word
  logic signed [4:0] vote_plus, vote_minus, vote_error;
  logic signed [4:0] vote_level, vote_h2, vote_h3;
  logic              d0, d1, d2, d3, e0, chosen;

  always_comb begin
    vote_plus  = '0;
    vote_minus = '0;
    vote_error = '0;
    vote_level = '0;
    vote_h2    = '0;
    vote_h3    = '0;
    for (int i = int'(ODD); i < 16; i += 2) begin
      d0 = data_ext[i + 3];
      d1 = data_ext[i + 2];
      d2 = data_ext[i + 1];
      d3 = data_ext[i];
      e0 = error_bits[i];
      if (d1) vote_plus  = vote_plus + (d0 ? 5'sd1 : -5'sd1);
      else    vote_minus = vote_minus + (d0 ? 5'sd1 : -5'sd1);
      vote_error = vote_error + (e0 ? 5'sd1 : -5'sd1);
      case (target)
        2'd0:    chosen = d0 && d1;
        2'd1:    chosen = d0 && !d1;
        2'd2:    chosen = !d0 && !d1;
        default: chosen = 1'b0;
      endcase
      if (chosen) begin
        vote_level = vote_level + (e0 ? 5'sd1 : -5'sd1);
        vote_h2    = vote_h2 + ((e0 == d2) ? 5'sd1 : -5'sd1);
        vote_h3    = vote_h3 + ((e0 == d3) ? 5'sd1 : -5'sd1);
      end
    end
  end

  // steps of 1/4 coarse, 1/16 and 1/64 slow for thresholds, 1/64 and 1/256 slow for taps
  function automatic acc_t threshold_move(input logic signed [4:0] vote, input logic coarse_step,
                                         input logic slow_step);
    if (coarse_step)    return acc_t'(vote) <<< 4;
    else if (slow_step) return acc_t'(vote);
    else                return acc_t'(vote) <<< 2;
  endfunction

  function automatic acc_t tap_move(input logic signed [4:0] vote, input logic slow_step);
    return slow_step ? acc_t'(vote) : acc_t'(vote) <<< 2;
  endfunction

  // levels are kept relative to the calibrated error threshold
  logic signed [9:0] cal_error_code;
  acc_t              level_low, level_high;

  always_comb begin
    cal_error_code = code_of(cal_error_acc, TF);
    level_low  = acc_t'(-127 - cal_error_code) <<< TF;
    level_high = acc_t'(127 - cal_error_code) <<< TF;
  end

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      cal_plus_acc  <= '0;
      cal_minus_acc <= '0;
      cal_error_acc <= '0;
      level_acc[0]  <= '0;
      level_acc[1]  <= '0;
      level_acc[2]  <= '0;
      h2_acc        <= '0;
      h3_acc        <= '0;
    end else if (clear) begin
      cal_plus_acc  <= '0;
      cal_minus_acc <= '0;
      cal_error_acc <= '0;
      level_acc[0]  <= '0;
      level_acc[1]  <= '0;
      level_acc[2]  <= '0;
      h2_acc        <= '0;
      h3_acc        <= '0;
    end else if (offset_cal) begin
      cal_plus_acc  <= saturate(cal_plus_acc + threshold_move(vote_plus, coarse, slow), -acc_t'(127 << TF), acc_t'(127 << TF));
      cal_minus_acc <= saturate(cal_minus_acc + threshold_move(vote_minus, coarse, slow), -acc_t'(127 << TF), acc_t'(127 << TF));
      cal_error_acc <= saturate(cal_error_acc + threshold_move(vote_error, coarse, slow), -acc_t'(127 << TF), acc_t'(127 << TF));
    end else if (adapt) begin
      case (target)
        2'd0:    level_acc[0] <= saturate(level_acc[0] + threshold_move(vote_level, coarse, slow), level_low, level_high);
        2'd1:    level_acc[1] <= saturate(level_acc[1] + threshold_move(vote_level, coarse, slow), level_low, level_high);
        2'd2:    level_acc[2] <= saturate(level_acc[2] + threshold_move(vote_level, coarse, slow), level_low, level_high);
        default: ;
      endcase
      h2_acc <= saturate(h2_acc + tap_move(vote_h2, slow), -acc_t'(31 << HF), acc_t'(31 << HF));
      h3_acc <= saturate(h3_acc + tap_move(vote_h3, slow), -acc_t'(31 << HF), acc_t'(31 << HF));
    end

  // codes
  logic signed [9:0]  code_pp, code_pm, code_mm;
  logic signed [10:0] plus_sum, minus_sum, error_sum, level_sum;

  always_comb begin
    cal_plus  = 8'(code_of(cal_plus_acc, TF));
    cal_minus = 8'(code_of(cal_minus_acc, TF));
    cal_error = 8'(cal_error_code);
    code_pp   = code_of(level_acc[0], TF);
    code_pm   = code_of(level_acc[1], TF);
    code_mm   = code_of(level_acc[2], TF);
    level_pp  = clamp8(11'(code_pp));
    level_pm  = clamp8(11'(code_pm));
    level_mm  = clamp8(11'(code_mm));
    h2        = 6'(code_of(h2_acc, HF));
    h3        = 6'(code_of(h3_acc, HF));

    // p1 + o = L++ + (L-- - L+-) / 2 and o - p1 = (L+- + L--) / 2, rounded half up
    plus_sum  = 11'(cal_plus) + 11'(code_pp) + ((11'(code_mm) - 11'(code_pm) + 11'sd1) >>> 1);
    minus_sum = 11'(cal_minus) + ((11'(code_pm) + 11'(code_mm) + 11'sd1) >>> 1);
    error_sum = 11'(cal_error) + ((target == 2'd0) ? 11'(code_pp) : (target == 2'd1) ? 11'(code_pm) : 11'(code_mm));
    t_plus    = clamp8(plus_sum);
    t_minus   = clamp8(minus_sum);
    t_error   = clamp8(error_sum);

    level_at_rail = 1'b0;
    for (int k = 0; k < 3; k++) begin
      level_sum = 11'(cal_error) + 11'(code_of(level_acc[k], TF));
      if (level_sum >= 127 || level_sum <= -127) level_at_rail = 1'b1;
    end
  end

endmodule
