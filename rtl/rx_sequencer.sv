module rx_sequencer (
  input  logic       ck8,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       freeze,
  input  logic       in_lock,
  input  logic       offset_at_rail,
  input  logic       search_at_rail,
  input  logic       scale_ok,
  input  logic       level_at_rail,
  input  logic       edge_at_rail,
  output logic [2:0] step,
  output logic [2:0] failed_step,
  output logic [3:0] status_code,
  output logic       clear,
  output logic       cal,
  output logic       offset_cal,
  output logic       scale_mode,
  output logic       scale_adapt,
  output logic       derived,
  output logic       cdr_run,
  output logic       cdr_fine,
  output logic       offset_run,
  output logic       data_adapt,
  output logic       edge_adapt,
  output logic       coarse,
  output logic       slow,
  output logic [1:0] target,
  output logic       locked,
  output logic [15:0] lock_words
);

  localparam logic [2:0] IDLE       = 3'd0;
  localparam logic [2:0] OFFSET_CAL = 3'd1;
  localparam logic [2:0] TAP_SCALE  = 3'd2;
  localparam logic [2:0] CDR_ACQ    = 3'd3;
  localparam logic [2:0] DATA_LMS   = 3'd4;
  localparam logic [2:0] EDGE_LMS   = 3'd5;
  localparam logic [2:0] LOCKED     = 3'd6;
  localparam logic [2:0] FAIL       = 3'd7;

  // budgets in words
  localparam int OFFSET_WORDS = 1875;
  localparam int SCALE_WORDS  = 625;
  localparam int ACQUIRE_WORDS = 1250;
  localparam int DATA_WORDS   = 6250;
  localparam int EDGE_WORDS   = 6250;

  // words skipped after a step or target change, while decisions made with the old codes drain
  localparam int SETTLE_WORDS = 8;
  localparam int ACQUIRE_LEAST = 512;
  localparam int TARGET_WORDS = 64;

  logic [12:0] count;
  logic [12:0] budget;
  logic [5:0]  target_count;
  logic        settled;
  logic        running;

  always_comb begin
    case (step)
      OFFSET_CAL: budget = 13'(OFFSET_WORDS);
      TAP_SCALE:  budget = 13'(SCALE_WORDS);
      CDR_ACQ:    budget = 13'(ACQUIRE_WORDS);
      DATA_LMS:   budget = 13'(DATA_WORDS);
      EDGE_LMS:   budget = 13'(EDGE_WORDS);
      default:    budget = 13'd0;
    endcase
  end

  assign running = !freeze;
  assign settled = count >= 13'(SETTLE_WORDS);

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      step        <= IDLE;
      failed_step <= IDLE;
      status_code <= '0;
      count       <= '0;
      clear       <= 1'b0;
    end else begin
      clear <= 1'b0;
      if (!enable) begin
        step  <= IDLE;
        count <= '0;
      end else if (restart || step == IDLE) begin
        step        <= OFFSET_CAL;
        failed_step <= IDLE;
        status_code <= '0;
        count       <= '0;
        clear       <= 1'b1;
      end else if (running && step != LOCKED && step != FAIL) begin
        count <= count + 1'b1;
        if (count == budget - 1'b1) begin
          count <= '0;
          case (step)
            OFFSET_CAL: if (offset_at_rail) begin
                          step <= FAIL; failed_step <= step; status_code <= 4'd1;
                        end else step <= TAP_SCALE;
            TAP_SCALE:  if (search_at_rail) begin
                          step <= FAIL; failed_step <= step; status_code <= 4'd2;
                        end else if (!scale_ok) begin
                          step <= FAIL; failed_step <= step; status_code <= 4'd3;
                        end else step <= CDR_ACQ;
            CDR_ACQ:    begin
                          step <= FAIL; failed_step <= step; status_code <= 4'd4;
                        end
            DATA_LMS:   if (level_at_rail) begin
                          step <= FAIL; failed_step <= step; status_code <= 4'd5;
                        end else step <= EDGE_LMS;
            EDGE_LMS:   if (edge_at_rail) begin
                          step <= FAIL; failed_step <= step; status_code <= 4'd6;
                        end else if (!in_lock) begin
                          step <= FAIL; failed_step <= step; status_code <= 4'd7;
                        end else step <= LOCKED;
            default:    step <= FAIL;
          endcase
        end else if (step == CDR_ACQ && in_lock && count >= 13'(ACQUIRE_LEAST)) begin
          count <= '0;
          step  <= DATA_LMS;
        end
      end
    end

  // error level target, rotated through (+,+), (+,-), (-,-)
  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      target       <= 2'd0;
      target_count <= '0;
    end else if (clear) begin
      target       <= 2'd0;
      target_count <= '0;
    end else if (running) begin
      target_count <= target_count + 1'b1;
      if (&target_count) target <= (target == 2'd2) ? 2'd0 : target + 1'b1;
    end

  // controls of each step
  logic tracking;

  assign tracking    = step == CDR_ACQ || step == DATA_LMS || step == EDGE_LMS || step == LOCKED
                    || (step == FAIL && failed_step >= CDR_ACQ);
  assign cal         = step == OFFSET_CAL || step == TAP_SCALE;
  assign offset_cal  = step == OFFSET_CAL && settled && running;
  assign scale_mode  = step == TAP_SCALE;
  assign scale_adapt = step == TAP_SCALE && settled && running;
  assign coarse      = (step == OFFSET_CAL && count < 13'(OFFSET_WORDS / 2))
                    || (step == TAP_SCALE && count < 13'(SCALE_WORDS * 3 / 4));
  assign derived     = tracking;
  assign cdr_run     = tracking;
  assign cdr_fine    = tracking && step != CDR_ACQ;
  assign offset_run  = running && (step == CDR_ACQ || step == DATA_LMS || step == EDGE_LMS || step == LOCKED)
                    && !(step == CDR_ACQ && !settled);
  assign data_adapt  = running && (step == DATA_LMS || step == EDGE_LMS || step == LOCKED)
                    && target_count >= 6'(SETTLE_WORDS) && !(step == DATA_LMS && !settled);
  assign edge_adapt  = running && (step == EDGE_LMS || step == LOCKED) && !(step == EDGE_LMS && !settled);
  assign slow        = step == LOCKED;
  assign locked      = step == LOCKED && in_lock;

  // words from the release of reset, or from a restart, to the first lock
  logic counting;

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      lock_words <= '0;
      counting   <= 1'b1;
    end else if (restart) begin
      lock_words <= '0;
      counting   <= 1'b1;
    end else if (counting) begin
      if (locked)            counting   <= 1'b0;
      else if (~&lock_words) lock_words <= lock_words + 1'b1;
    end

endmodule
