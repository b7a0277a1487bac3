module rx_digital (
  input  logic        ck4,
  input  logic        ck8,
  input  logic        rst_n,
  input  logic [23:0] demux,
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic [15:0] data,
  output logic [1:0]  pk,
  output logic        cal,
  output logic [5:0]  he2, he3, ho2, ho3,
  output logic [5:0]  ge2, ge3, go2, go3,
  output logic [7:0]  tspe, tsme, tee, tspo, tsmo, teo,
  output logic [7:0]  txpe, txme, txpo, txmo,
  output logic [31:0] pi_cells,
  output logic        locked
);

  // reset release on ck8
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ck8 or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // words
  logic [47:0] word48;
  logic [15:0] data_now, edge_now, error_now;
  logic [15:0] data_word, edge_word, error_word;
  logic [2:0]  context_bits;
  logic [19:0] data_ext;

  rx_deser2 deser2 (.ck4, .ck8, .rst_n, .demux, .word48);

  // bits of each kind come four at a time, the first four of a pair then the next four
  assign data_now  = {word48[31], word48[27], word48[30], word48[26], word48[29], word48[25], word48[28], word48[24],
                      word48[7], word48[3], word48[6], word48[2], word48[5], word48[1], word48[4], word48[0]};
  assign edge_now  = {word48[39], word48[35], word48[38], word48[34], word48[37], word48[33], word48[36], word48[32],
                      word48[15], word48[11], word48[14], word48[10], word48[13], word48[9], word48[12], word48[8]};
  assign error_now = {word48[47], word48[43], word48[46], word48[42], word48[45], word48[41], word48[44], word48[40],
                      word48[23], word48[19], word48[22], word48[18], word48[21], word48[17], word48[20], word48[16]};

  // each word is processed one word late, when the first bit of the next one is known
  logic [15:0] edge_next, error_next;

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      data         <= '0;
      edge_next    <= '0;
      error_next   <= '0;
      data_word    <= '0;
      edge_word    <= '0;
      error_word   <= '0;
      context_bits <= '0;
    end else begin
      data         <= data_now;
      edge_next    <= edge_now;
      error_next   <= error_now;
      data_word    <= data;
      edge_word    <= edge_next;
      error_word   <= error_next;
      context_bits <= data_word[15:13];
    end

  assign data_ext = {data[0], data_word, context_bits};

  // registers
  logic              train_enable, restart, taps_zero, long_pattern, freeze, prbs_clear;
  logic              r1_negative, r2_negative;
  logic signed [7:0] g0;

  rx_regs regs (
    .ck8, .reset_n, .addr, .wdata, .we,
    .train_enable, .restart, .taps_zero, .long_pattern, .freeze, .prbs_clear,
    .pk, .r1_negative, .r2_negative, .g0
  );

  // sequencer
  logic [2:0]  step, failed_step;
  logic [3:0]  status_code;
  logic        clear, cal_now, offset_cal, scale_mode, scale_adapt, derived;
  logic        cdr_run, cdr_fine, offset_run, data_adapt, edge_adapt, coarse, slow;
  logic [1:0]  target;
  logic        locked_now, in_lock;
  logic [15:0] lock_words;
  logic        offset_at_rail, search_at_rail, scale_ok, level_at_rail, edge_at_rail;

  rx_sequencer sequencer (
    .ck8, .reset_n, .enable(train_enable), .restart, .freeze, .in_lock,
    .offset_at_rail, .search_at_rail, .scale_ok, .level_at_rail, .edge_at_rail,
    .step, .failed_step, .status_code, .clear, .cal(cal_now), .offset_cal, .scale_mode, .scale_adapt,
    .derived, .cdr_run, .cdr_fine, .offset_run, .data_adapt, .edge_adapt, .coarse, .slow, .target,
    .locked(locked_now), .lock_words
  );

  // clock recovery
  logic [4:0]         early_count, late_count;
  logic [15:0]        phase;
  logic signed [11:0] integral;

  rx_bbpd bbpd (.data_ext, .edge_bits(edge_word), .early_count, .late_count);

  rx_cdr_filter cdr_filter (
    .ck8, .reset_n, .run(cdr_run), .fine(cdr_fine), .early_count, .late_count,
    .phase, .integral, .pi_cells, .in_lock
  );

  // data paths, even then odd
  logic signed [7:0] t_plus [2], t_minus [2], t_error [2];
  logic signed [7:0] cal_plus [2], cal_minus [2], cal_error [2];
  logic signed [7:0] level_pp [2], level_pm [2], level_mm [2];
  logic signed [5:0] h2 [2], h3 [2];
  logic [1:0]        data_rail;

  for (genvar p = 0; p < 2; p++) begin : data_path
    rx_lms_data #(.ODD(p)) lms (
      .ck8, .reset_n, .clear, .offset_cal, .adapt(data_adapt), .coarse, .slow, .target,
      .data_ext, .error_bits(error_word),
      .t_plus(t_plus[p]), .t_minus(t_minus[p]), .t_error(t_error[p]), .h2(h2[p]), .h3(h3[p]),
      .cal_plus(cal_plus[p]), .cal_minus(cal_minus[p]), .cal_error(cal_error[p]),
      .level_pp(level_pp[p]), .level_pm(level_pm[p]), .level_mm(level_mm[p]),
      .level_at_rail(data_rail[p])
    );
  end

  // edge paths, 90 then 270
  logic signed [7:0] x_plus [2], x_minus [2], x_cal_plus [2], x_cal_minus [2], x_offset [2];
  logic signed [5:0] g2 [2], g3 [2];
  logic signed [9:0] g1 [2];
  logic [8:0]        scale [2];
  logic [1:0]        edge_search_rail, edge_scale_ok;

  for (genvar p = 0; p < 2; p++) begin : edge_path
    rx_lms_edge #(.ODD(p)) lms (
      .ck8, .reset_n, .clear, .offset_cal, .scale_mode, .scale_adapt, .derived, .offset_run,
      .adapt(edge_adapt), .coarse, .slow, .taps_zero, .r1_negative, .r2_negative, .g0,
      .data_ext, .edge_bits(edge_word),
      .t_plus(x_plus[p]), .t_minus(x_minus[p]), .g2(g2[p]), .g3(g3[p]),
      .cal_plus(x_cal_plus[p]), .cal_minus(x_cal_minus[p]), .offset(x_offset[p]), .g1(g1[p]),
      .scale(scale[p]), .search_at_rail(edge_search_rail[p]), .scale_ok(edge_scale_ok[p])
    );
  end

  // tap scale needs runs of known decisions at the edge taps' inputs, which slicers held at their
  // offsets give too rarely, so the data thresholds force all ones and all zeros by turns of 16 words
  logic [4:0] force_count;

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) force_count <= '0;
    else          force_count <= force_count + 5'd1;

  // codes in port order, with the data thresholds forced during tap scale
  logic signed [7:0] forced;
  logic signed [7:0] thresholds [10];
  logic signed [7:0] calibrated [10];
  logic signed [5:0] taps [8];
  logic [0:9][7:0]   threshold_codes;
  logic [0:7][5:0]   tap_codes;
  logic [9:0]        threshold_full, calibrated_full;
  logic [7:0]        tap_full;

  assign forced = force_count[4] ? 8'sd127 : -8'sd127;

  assign thresholds[0] = scale_mode ? forced : t_plus[0];
  assign thresholds[1] = scale_mode ? forced : t_minus[0];
  assign thresholds[2] = t_error[0];
  assign thresholds[3] = scale_mode ? forced : t_plus[1];
  assign thresholds[4] = scale_mode ? forced : t_minus[1];
  assign thresholds[5] = t_error[1];
  assign thresholds[6] = x_plus[0];
  assign thresholds[7] = x_minus[0];
  assign thresholds[8] = x_plus[1];
  assign thresholds[9] = x_minus[1];

  assign calibrated[0] = cal_plus[0];
  assign calibrated[1] = cal_minus[0];
  assign calibrated[2] = cal_error[0];
  assign calibrated[3] = cal_plus[1];
  assign calibrated[4] = cal_minus[1];
  assign calibrated[5] = cal_error[1];
  assign calibrated[6] = x_cal_plus[0];
  assign calibrated[7] = x_cal_minus[0];
  assign calibrated[8] = x_cal_plus[1];
  assign calibrated[9] = x_cal_minus[1];

  assign taps[0] = h2[0];
  assign taps[1] = h3[0];
  assign taps[2] = h2[1];
  assign taps[3] = h3[1];
  assign taps[4] = g2[0];
  assign taps[5] = g3[0];
  assign taps[6] = g2[1];
  assign taps[7] = g3[1];

  // sign and magnitude
  for (genvar k = 0; k < 10; k++) begin : threshold_code
    assign threshold_codes[k] = {thresholds[k][7], 7'(thresholds[k][7] ? -thresholds[k] : thresholds[k])};
  end

  for (genvar k = 0; k < 8; k++) begin : tap_code
    assign tap_codes[k] = {taps[k][5], 5'(taps[k][5] ? -taps[k] : taps[k])};
  end

  for (genvar k = 0; k < 10; k++) begin : full_scale
    assign threshold_full[k]  = thresholds[k] == 127 || thresholds[k] == -127;
    assign calibrated_full[k] = calibrated[k] == 127 || calibrated[k] == -127;
  end

  for (genvar k = 0; k < 8; k++) begin : tap_full_scale
    assign tap_full[k] = taps[k] == 31 || taps[k] == -31;
  end

  // rails seen by the sequencer
  assign offset_at_rail = |calibrated_full;
  assign edge_at_rail   = |threshold_full[9:6];
  assign search_at_rail = |edge_search_rail;
  assign scale_ok       = &edge_scale_ok;
  assign level_at_rail  = |data_rail;

  // prbs checker
  logic        prbs_sync;
  logic [15:0] prbs_errors;

  rx_prbs prbs (
    .ck8, .reset_n, .long_pattern, .clear(prbs_clear), .data, .sync(prbs_sync), .error_count(prbs_errors)
  );

  // outputs, registered so every code changes cleanly once a word
  logic [0:9][7:0] threshold_out;
  logic [0:7][5:0] tap_out;

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      cal           <= 1'b0;
      locked        <= 1'b0;
      tap_out       <= '0;
      threshold_out <= '0;
    end else begin
      cal           <= cal_now;
      locked        <= locked_now;
      tap_out       <= tap_codes;
      threshold_out <= threshold_codes;
    end

  assign {he2, he3, ho2, ho3, ge2, ge3, go2, go3}                 = tap_out;
  assign {tspe, tsme, tee, tspo, tsmo, teo, txpe, txme, txpo, txmo} = threshold_out;

  // read-back map, one word after addr
  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) rdata <= '0;
    else
      case (addr)
        6'h00:   rdata <= {6'd0, pk, 3'd0, freeze, long_pattern, taps_zero, 1'b0, train_enable};
        6'h01:   rdata <= {1'b0, failed_step, status_code, 2'b00, in_lock, |{threshold_full, tap_full},
                           locked_now, step};
        6'h02:   rdata <= 16'(threshold_full);
        6'h03:   rdata <= 16'(tap_full);
        6'h04:   rdata <= {14'd0, r2_negative, r1_negative};
        6'h05:   rdata <= 16'(g0);
        6'h06:   rdata <= phase;
        6'h07:   rdata <= 16'(integral);
        6'h08:   rdata <= prbs_errors;
        6'h09:   rdata <= {15'd0, prbs_sync};
        6'h0a:   rdata <= lock_words;
        6'h2c:   rdata <= 16'(level_pp[0]);
        6'h2d:   rdata <= 16'(level_pm[0]);
        6'h2e:   rdata <= 16'(level_mm[0]);
        6'h2f:   rdata <= 16'(level_pp[1]);
        6'h30:   rdata <= 16'(level_pm[1]);
        6'h31:   rdata <= 16'(level_mm[1]);
        6'h32:   rdata <= 16'(x_offset[0]);
        6'h33:   rdata <= 16'(x_offset[1]);
        6'h34:   rdata <= 16'(g1[0]);
        6'h35:   rdata <= 16'(g1[1]);
        6'h36:   rdata <= 16'(scale[0]);
        6'h37:   rdata <= 16'(scale[1]);
        default:
          if (addr >= 6'h10 && addr < 6'h1a)      rdata <= 16'(thresholds[addr - 6'h10]);
          else if (addr >= 6'h1a && addr < 6'h22) rdata <= 16'(taps[addr - 6'h1a]);
          else if (addr >= 6'h22 && addr < 6'h2c) rdata <= 16'(calibrated[addr - 6'h22]);
          else                                    rdata <= '0;
      endcase

endmodule
