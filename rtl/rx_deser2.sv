module rx_deser2 (
  input  logic        ck4,
  input  logic        ck8,
  input  logic        rst_n,
  input  logic [23:0] demux,
  output logic [47:0] word48
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic        second;
  logic [23:0] older;

  // reset release on ck4
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ck8 level seen half a ck4 period after the rising edge
  always_ff @(negedge ck4 or negedge reset_n)
    if (!reset_n) second <= 1'b0;
    else          second <= ck8;

  // older half first, newer half on top
  always_ff @(posedge ck4 or negedge reset_n)
    if (!reset_n) begin
      older  <= '0;
      word48 <= '0;
    end else if (second) begin
      word48 <= {demux, older};
    end else begin
      older <= demux;
    end

endmodule
