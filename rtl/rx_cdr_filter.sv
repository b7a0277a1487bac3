module rx_cdr_filter (
  input  logic               ck8,
  input  logic               reset_n,
  input  logic               run,
  input  logic               fine,
  input  logic [4:0]         early_count,
  input  logic [4:0]         late_count,
  output logic [15:0]        phase,
  output logic signed [11:0] integral,
  output logic [31:0]        pi_cells,
  output logic               in_lock
);

  // phase is 6 code bits over 10 fraction bits, integral is in 1/1024 code per word
  // the proportional step drops from 3/16 to 1/16 code once acquired, because with about 4 words of
  // loop latency the bang-bang loop dithers over 4 codes at 3/16
  localparam int PROPORTIONAL = 192;
  localparam int PROPORTIONAL_FINE = 64;
  localparam int INTEGRAL_LIMIT = 511;
  localparam int WINDOW_BITS = 8;

  // pi cell pairs in Gray code: slots below code[3:0] are one axis step ahead of code[5:4]. The
  // cells are only rewritten when the code moves, which is the same as every word because they
  // always hold the cells of the present code.
  function automatic logic [31:0] cells_of(input logic [5:0] code);
    logic [1:0]  axis, ahead;
    logic [31:0] below;
    axis  = code[5:4];
    ahead = code[5:4] + 2'd1;
    below = ~(32'hffffffff << {code[3:0], 1'b0});
    return ({16{ahead[1], ahead[1] ^ ahead[0]}} & below) | ({16{axis[1], axis[1] ^ axis[0]}} & ~below);
  endfunction

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      phase    <= '0;
      integral <= '0;
      pi_cells <= '0;
    end else begin : filter
      logic signed [1:0]  vote;
      logic signed [11:0] integral_next;
      logic [15:0]        phase_next;
      logic [15:0]        step;

      if (early_count > late_count)      vote = 2'sd1;
      else if (early_count < late_count) vote = -2'sd1;
      else                               vote = 2'sd0;

      integral_next = integral;
      phase_next    = phase;
      step          = fine ? 16'(PROPORTIONAL_FINE) : 16'(PROPORTIONAL);
      if (run) begin
        if (vote > 0 && integral < INTEGRAL_LIMIT)  integral_next = integral + 12'sd1;
        if (vote < 0 && integral > -INTEGRAL_LIMIT) integral_next = integral - 12'sd1;
        phase_next = phase + 16'(integral_next) + ((vote > 0) ? step : (vote < 0) ? -step : 16'd0);
      end

      phase    <= phase_next;
      integral <= integral_next;
      if (phase_next[15:10] != phase[15:10]) pi_cells <= cells_of(phase_next[15:10]);
    end

  // lock test: early and late votes within a quarter of each other over a window
  logic [WINDOW_BITS-1:0] window_count;
  logic [12:0]            early_total;
  logic [12:0]            late_total;

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      window_count <= '0;
      early_total  <= '0;
      late_total   <= '0;
      in_lock      <= 1'b0;
    end else if (!run) begin
      window_count <= '0;
      early_total  <= '0;
      late_total   <= '0;
      in_lock      <= 1'b0;
    end else if (&window_count) begin : window_end
      logic [12:0] difference;
      logic [13:0] total;

      difference   = (early_total > late_total) ? early_total - late_total : late_total - early_total;
      total        = 14'(early_total) + 14'(late_total);
      window_count <= '0;
      early_total  <= 13'(early_count);
      late_total   <= 13'(late_count);
      in_lock      <= (total >= 14'(1 << WINDOW_BITS)) && ({difference, 2'b00} <= 15'(total));
    end else begin
      window_count <= window_count + 1'b1;
      early_total  <= early_total + 13'(early_count);
      late_total   <= late_total + 13'(late_count);
    end

endmodule
