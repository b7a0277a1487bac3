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

  localparam acc_t THRESHOLD_LIMIT = acc_t'(127 << TF);
  localparam acc_t TAP_LIMIT       = acc_t'(31 << HF);
  localparam acc_t THRESHOLD_HALF  = acc_t'(1 << (TF - 1));
  localparam acc_t TAP_HALF        = acc_t'(1 << (HF - 1));

  // bits of this path in a word
  localparam logic [15:0] PATH = ODD ? 16'haaaa : 16'h5555;

  acc_t cal_plus_acc, cal_minus_acc, cal_error_acc;
  acc_t level_pp_acc, level_pm_acc, level_mm_acc;
  acc_t h2_acc, h3_acc;

  // codes, rounded half up
  logic signed [9:0] cal_error_code;
  logic signed [9:0] code_pp, code_pm, code_mm;

  assign cal_plus       = 8'((cal_plus_acc + THRESHOLD_HALF) >>> TF);
  assign cal_minus      = 8'((cal_minus_acc + THRESHOLD_HALF) >>> TF);
  assign cal_error_code = 10'((cal_error_acc + THRESHOLD_HALF) >>> TF);
  assign cal_error      = 8'(cal_error_code);
  assign code_pp        = 10'((level_pp_acc + THRESHOLD_HALF) >>> TF);
  assign code_pm        = 10'((level_pm_acc + THRESHOLD_HALF) >>> TF);
  assign code_mm        = 10'((level_mm_acc + THRESHOLD_HALF) >>> TF);
  assign h2             = 6'((h2_acc + TAP_HALF) >>> HF);
  assign h3             = 6'((h3_acc + TAP_HALF) >>> HF);

  // votes are sums of +-1 over this path's bits, and steps are 1/4 coarse, 1/16 and 1/64 slow for
  // thresholds, 1/64 and 1/256 slow for taps. $countones is only given plain variables, because
  // Icarus 13 miscounts an expression argument.
  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      cal_plus_acc  <= '0;
      cal_minus_acc <= '0;
      cal_error_acc <= '0;
      level_pp_acc  <= '0;
      level_pm_acc  <= '0;
      level_mm_acc  <= '0;
      h2_acc        <= '0;
      h3_acc        <= '0;
    end else if (clear) begin
      cal_plus_acc  <= '0;
      cal_minus_acc <= '0;
      cal_error_acc <= '0;
      level_pp_acc  <= '0;
      level_pm_acc  <= '0;
      level_mm_acc  <= '0;
      h2_acc        <= '0;
      h3_acc        <= '0;
    end else if (offset_cal || adapt) begin : update
      logic [15:0] d0, d1, d2, d3, e0, chosen, agree, disagree;
      int          shift, chosen_count;
      acc_t        vote, sum, level, low, high;

      d0    = data_ext[18:3];
      d1    = data_ext[17:2];
      d2    = data_ext[16:1];
      d3    = data_ext[15:0];
      e0    = error_bits;
      shift = coarse ? 4 : slow ? 0 : 2;

      if (offset_cal) begin
        agree    = PATH & d1 & d0;
        disagree = PATH & d1 & ~d0;
        vote = acc_t'($countones(agree) - $countones(disagree));
        sum  = cal_plus_acc + (vote <<< shift);
        cal_plus_acc <= (sum > THRESHOLD_LIMIT) ? THRESHOLD_LIMIT : (sum < -THRESHOLD_LIMIT) ? -THRESHOLD_LIMIT : sum;

        agree    = PATH & ~d1 & d0;
        disagree = PATH & ~d1 & ~d0;
        vote = acc_t'($countones(agree) - $countones(disagree));
        sum  = cal_minus_acc + (vote <<< shift);
        cal_minus_acc <= (sum > THRESHOLD_LIMIT) ? THRESHOLD_LIMIT : (sum < -THRESHOLD_LIMIT) ? -THRESHOLD_LIMIT : sum;

        agree = PATH & e0;
        vote  = acc_t'(2 * $countones(agree) - 8);
        sum  = cal_error_acc + (vote <<< shift);
        cal_error_acc <= (sum > THRESHOLD_LIMIT) ? THRESHOLD_LIMIT : (sum < -THRESHOLD_LIMIT) ? -THRESHOLD_LIMIT : sum;
      end else begin
        // the target level, kept relative to the calibrated error threshold
        case (target)
          2'd0:    begin chosen = PATH & d0 & d1;   level = level_pp_acc; end
          2'd1:    begin chosen = PATH & d0 & ~d1;  level = level_pm_acc; end
          2'd2:    begin chosen = PATH & ~d0 & ~d1; level = level_mm_acc; end
          default: begin chosen = '0;               level = '0;           end
        endcase
        chosen_count = $countones(chosen);
        low  = acc_t'(-127 - cal_error_code) <<< TF;
        high = acc_t'(127 - cal_error_code) <<< TF;

        agree = chosen & e0;
        vote  = acc_t'(2 * $countones(agree) - chosen_count);
        sum   = level + (vote <<< shift);
        sum   = (sum > high) ? high : (sum < low) ? low : sum;
        case (target)
          2'd0:    level_pp_acc <= sum;
          2'd1:    level_pm_acc <= sum;
          2'd2:    level_mm_acc <= sum;
          default: ;
        endcase

        shift = slow ? 0 : 2;
        agree = chosen & ~(e0 ^ d2);
        vote  = acc_t'(2 * $countones(agree) - chosen_count);
        sum   = h2_acc + (vote <<< shift);
        h2_acc <= (sum > TAP_LIMIT) ? TAP_LIMIT : (sum < -TAP_LIMIT) ? -TAP_LIMIT : sum;

        agree = chosen & ~(e0 ^ d3);
        vote  = acc_t'(2 * $countones(agree) - chosen_count);
        sum   = h3_acc + (vote <<< shift);
        h3_acc <= (sum > TAP_LIMIT) ? TAP_LIMIT : (sum < -TAP_LIMIT) ? -TAP_LIMIT : sum;
      end
    end

  // thresholds: p1 + o = L++ + (L-- - L+-) / 2 and o - p1 = (L+- + L--) / 2, rounded half up
  logic signed [10:0] plus_sum, minus_sum, error_sum;
  logic signed [10:0] sum_pp, sum_pm, sum_mm;

  assign plus_sum  = 11'(cal_plus) + 11'(code_pp) + ((11'(code_mm) - 11'(code_pm) + 11'sd1) >>> 1);
  assign minus_sum = 11'(cal_minus) + ((11'(code_pm) + 11'(code_mm) + 11'sd1) >>> 1);
  assign error_sum = 11'(cal_error) + ((target == 2'd0) ? 11'(code_pp) : (target == 2'd1) ? 11'(code_pm) : 11'(code_mm));

  assign t_plus    = (plus_sum > 127) ? 8'sd127 : (plus_sum < -127) ? -8'sd127 : 8'(plus_sum);
  assign t_minus   = (minus_sum > 127) ? 8'sd127 : (minus_sum < -127) ? -8'sd127 : 8'(minus_sum);
  assign t_error   = (error_sum > 127) ? 8'sd127 : (error_sum < -127) ? -8'sd127 : 8'(error_sum);
  assign level_pp  = (code_pp > 127) ? 8'sd127 : (code_pp < -127) ? -8'sd127 : 8'(code_pp);
  assign level_pm  = (code_pm > 127) ? 8'sd127 : (code_pm < -127) ? -8'sd127 : 8'(code_pm);
  assign level_mm  = (code_mm > 127) ? 8'sd127 : (code_mm < -127) ? -8'sd127 : 8'(code_mm);

  // levels at full scale
  assign sum_pp = 11'(cal_error) + 11'(code_pp);
  assign sum_pm = 11'(cal_error) + 11'(code_pm);
  assign sum_mm = 11'(cal_error) + 11'(code_mm);
  assign level_at_rail = sum_pp >= 127 || sum_pp <= -127 || sum_pm >= 127 || sum_pm <= -127
                      || sum_mm >= 127 || sum_mm <= -127;

endmodule
