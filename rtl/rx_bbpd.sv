module rx_bbpd (
  input  logic [19:0] data_ext,
  input  logic [15:0] edge_bits,
  output logic [4:0]  early_count,
  output logic [4:0]  late_count
);

  // data_ext[i + 3] is d(m + i) for i = -3..16
  logic [15:0] early;
  logic [15:0] late;

  always_comb begin
    early_count = '0;
    late_count  = '0;
    for (int i = 0; i < 16; i++) begin
      early[i] = (data_ext[i + 3] != data_ext[i + 4]) && (edge_bits[i] != data_ext[i + 4]);
      late[i]  = (data_ext[i + 3] != data_ext[i + 4]) && (edge_bits[i] == data_ext[i + 4]);
      early_count = early_count + 5'(early[i]);
      late_count  = late_count + 5'(late[i]);
    end
  end

endmodule
