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

  // steps of 1/4 coarse, 1/16 and 1/64 slow for thresholds, 1/64 and 1/256 slow for taps
  logic [2:0] threshold_shift, tap_shift;

  assign threshold_shift = coarse ? 3'd4 : slow ? 3'd0 : 3'd2;
  assign tap_shift       = slow ? 3'd0 : 3'd2;

  // levels are kept relative to the calibrated error threshold
  acc_t level_low, level_high;

  assign level_low  = acc_t'(-127 - cal_error_code) <<< TF;
  assign level_high = acc_t'(127 - cal_error_code) <<< TF;

  // a vote adds +1 for every chosen bit that agrees and -1 for every one that does not, which is the
  // count of ones in {chosen & agree, ~(chosen & ~agree)} less 16. data_ext[i + 3] is d(m + i).
  // $countones is only given plain variables, because Icarus 13 miscounts an expression argument.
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
    end else if (offset_cal) begin : calibrate
      logic [15:0] chosen;
      logic [31:0] ballot;
      acc_t        sum;

      chosen = PATH & data_ext[17:2];
      ballot = {chosen & data_ext[18:3], ~chosen | data_ext[18:3]};
      sum    = cal_plus_acc + (acc_t'($countones(ballot) - 16) <<< threshold_shift);
      if (sum > THRESHOLD_LIMIT)       cal_plus_acc <= THRESHOLD_LIMIT;
      else if (sum < -THRESHOLD_LIMIT) cal_plus_acc <= -THRESHOLD_LIMIT;
      else                             cal_plus_acc <= sum;

      chosen = PATH & ~data_ext[17:2];
      ballot = {chosen & data_ext[18:3], ~chosen | data_ext[18:3]};
      sum    = cal_minus_acc + (acc_t'($countones(ballot) - 16) <<< threshold_shift);
      if (sum > THRESHOLD_LIMIT)       cal_minus_acc <= THRESHOLD_LIMIT;
      else if (sum < -THRESHOLD_LIMIT) cal_minus_acc <= -THRESHOLD_LIMIT;
      else                             cal_minus_acc <= sum;

      ballot = {PATH & error_bits, ~PATH | error_bits};
      sum    = cal_error_acc + (acc_t'($countones(ballot) - 16) <<< threshold_shift);
      if (sum > THRESHOLD_LIMIT)       cal_error_acc <= THRESHOLD_LIMIT;
      else if (sum < -THRESHOLD_LIMIT) cal_error_acc <= -THRESHOLD_LIMIT;
      else                             cal_error_acc <= sum;
    end else if (adapt) begin : learn
      logic [15:0] chosen, agree;
      logic [31:0] ballot;
      acc_t        sum;

      // the bits of the target pattern
      case (target)
        2'd0:    chosen = PATH & data_ext[18:3] & data_ext[17:2];
        2'd1:    chosen = PATH & data_ext[18:3] & ~data_ext[17:2];
        2'd2:    chosen = PATH & ~data_ext[18:3] & ~data_ext[17:2];
        default: chosen = '0;
      endcase

      ballot = {chosen & error_bits, ~chosen | error_bits};
      case (target)
        2'd0:    sum = level_pp_acc + (acc_t'($countones(ballot) - 16) <<< threshold_shift);
        2'd1:    sum = level_pm_acc + (acc_t'($countones(ballot) - 16) <<< threshold_shift);
        default: sum = level_mm_acc + (acc_t'($countones(ballot) - 16) <<< threshold_shift);
      endcase
      if (sum > level_high)     sum = level_high;
      else if (sum < level_low) sum = level_low;
      case (target)
        2'd0:    level_pp_acc <= sum;
        2'd1:    level_pm_acc <= sum;
        2'd2:    level_mm_acc <= sum;
        default: ;
      endcase

      agree  = ~(error_bits ^ data_ext[16:1]);
      ballot = {chosen & agree, ~chosen | agree};
      sum    = h2_acc + (acc_t'($countones(ballot) - 16) <<< tap_shift);
      if (sum > TAP_LIMIT)       h2_acc <= TAP_LIMIT;
      else if (sum < -TAP_LIMIT) h2_acc <= -TAP_LIMIT;
      else                       h2_acc <= sum;

      agree  = ~(error_bits ^ data_ext[15:0]);
      ballot = {chosen & agree, ~chosen | agree};
      sum    = h3_acc + (acc_t'($countones(ballot) - 16) <<< tap_shift);
      if (sum > TAP_LIMIT)       h3_acc <= TAP_LIMIT;
      else if (sum < -TAP_LIMIT) h3_acc <= -TAP_LIMIT;
      else                       h3_acc <= sum;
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
