module rx_bbpd (
  input  logic [19:0] data_ext,
  input  logic [15:0] edge_bits,
  output logic [4:0]  early_count,
  output logic [4:0]  late_count
);

  // data_ext[i + 3] is d(m + i) for i = -3..16
  logic [15:0] transitions;
  logic [15:0] early;
  logic [15:0] late;

  assign transitions = data_ext[18:3] ^ data_ext[19:4];
  assign early       = transitions & (edge_bits ^ data_ext[19:4]);
  assign late        = transitions & ~(edge_bits ^ data_ext[19:4]);
  assign early_count = 5'($countones(early));
  assign late_count  = 5'($countones(late));

endmodule
