module rx_bbpd (
  input  logic        ck8,
  input  logic        reset_n,
  input  logic [19:0] data_ext,
  input  logic [15:0] edge_bits,
  output logic [4:0]  early_count,
  output logic [4:0]  late_count
);

  // data_ext[i + 3] is d(m + i) for i = -3..16
  logic [15:0] early;
  logic [15:0] late;
  logic [4:0]  early_sum;
  logic [4:0]  late_sum;

  always_comb begin
    early_sum = '0;
    late_sum  = '0;
    for (int i = 0; i < 16; i++) begin
      early[i] = (data_ext[i + 3] != data_ext[i + 4]) && (edge_bits[i] != data_ext[i + 4]);
      late[i]  = (data_ext[i + 3] != data_ext[i + 4]) && (edge_bits[i] == data_ext[i + 4]);
      early_sum = early_sum + 5'(early[i]);
      late_sum  = late_sum + 5'(late[i]);
    end
  end

  always_ff @(posedge ck8 or negedge reset_n)
    if (!reset_n) begin
      early_count <= '0;
      late_count  <= '0;
    end else begin
      early_count <= early_sum;
      late_count  <= late_sum;
    end

endmodule
