module rx_deser2 (
  input  logic        ck4,
  input  logic        ck8,
  input  logic        rst_n,
  input  logic [23:0] demux,
  output logic [47:0] word48
);

  // every flop runs on the falling edge of ck4, because the demultiplexer outputs change 30 to 70 ps
  // after its rising edge, less than a routed clock tree's insertion delay

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic        ck8_before;
  logic [23:0] older;

  // reset release on ck4
  always_ff @(negedge ck4 or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ck8 toggles on every rising edge of ck4, so ck8 is high now when it was low one edge before
  always_ff @(negedge ck4 or negedge reset_n)
    if (!reset_n) ck8_before <= 1'b1;
    else          ck8_before <= ck8;

  // older half first, newer half on top
  always_ff @(negedge ck4 or negedge reset_n)
    if (!reset_n) begin
      older  <= '0;
      word48 <= '0;
    end else if (!ck8_before) begin
      word48 <= {demux, older};
    end else begin
      older <= demux;
    end

endmodule
