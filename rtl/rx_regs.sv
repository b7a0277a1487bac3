module rx_regs (
  input  logic              ck8,
  input  logic              reset_n,
  input  logic [5:0]        addr,
  input  logic [15:0]       wdata,
  input  logic              we,
  output logic              train_enable,
  output logic              restart,
  output logic              taps_zero,
  output logic              long_pattern,
  output logic              freeze,
  output logic              prbs_clear,
  output logic [1:0]        pk,
  output logic              r1_negative,
  output logic              r2_negative,
  output logic signed [7:0] g0
);

  localparam logic [5:0] CONTROL   = 6'h00;
  localparam logic [5:0] REFERENCE = 6'h04;
  localparam logic [5:0] TRIM      = 6'h05;

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      train_enable <= 1'b1;
      restart      <= 1'b0;
      taps_zero    <= 1'b0;
      long_pattern <= 1'b0;
      freeze       <= 1'b0;
      prbs_clear   <= 1'b0;
      pk           <= 2'b10;
      // reference class (-1, +1) and g0 = 2 hold the locked phase within 0.1 UI at typical, slow and
      // fast on the model (0.079, 0.091 and 0.095 UI), the lowest worst case of the settings tried
      r1_negative  <= 1'b1;
      r2_negative  <= 1'b0;
      g0           <= 8'sd2;
    end else begin
      restart    <= 1'b0;
      prbs_clear <= 1'b0;
      if (we) begin
        case (addr)
          CONTROL: begin
            train_enable <= wdata[0];
            restart      <= wdata[1];
            taps_zero    <= wdata[2];
            long_pattern <= wdata[3];
            freeze       <= wdata[4];
            prbs_clear   <= wdata[5];
            pk           <= wdata[9:8];
          end
          REFERENCE: begin
            r1_negative <= wdata[0];
            r2_negative <= wdata[1];
          end
          TRIM: g0 <= wdata[7:0];
          default: ;
        endcase
      end
    end

endmodule
