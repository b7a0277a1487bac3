`timescale 1ps/1ps

module reset_test;

  logic        ck4 = 1'b0;
  logic        ck8 = 1'b0;
  logic        rst_n = 1'b0;
  logic [23:0] demux;
  logic [5:0]  addr;
  logic [15:0] wdata;
  logic        we;

  wire [15:0] rdata, data;
  wire [1:0]  pk;
  wire        cal, locked;
  wire [5:0]  he2, he3, ho2, ho3, ge2, ge3, go2, go3;
  wire [7:0]  tspe, tsme, tee, tspo, tsmo, teo, txpe, txme, txpo, txmo;
  wire [31:0] pi_cells;

  rx_digital dut (.*);

  // every output bit in one vector
  wire [195:0] outputs = {rdata, data, pk, cal, locked, he2, he3, ho2, ho3, ge2, ge3, go2, go3,
                          tspe, tsme, tee, tspo, tsmo, teo, txpe, txme, txpo, txmo, pi_cells};

  // seed from its name
  function automatic int unsigned seed_of(input string name);
    int unsigned hash = 32'h811c9dc5;
    for (int k = 0; k < name.len(); k++) hash = (hash ^ name[k]) * 32'h01000193;
    return hash;
  endfunction

  int unsigned seed;
  logic [195:0] unknown = '0;

  // ck4 800 ps, ck8 1600 ps rising with every other ck4 rising edge
  always #400 ck4 = ~ck4;
  initial begin
    #400 ck8 = 1'b1;
    forever #800 ck8 = ~ck8;
  end

  task automatic randomise_inputs();
    demux = $random(seed);
    addr  = $random(seed);
    wdata = $random(seed);
    we    = $random(seed);
  endtask

  initial begin
    seed = seed_of("reset test inputs");
    demux = 'x;
    addr  = 'x;
    wdata = 'x;
    we    = 1'bx;

    // unknown inputs, then random ones, with both clocks running and reset held
    repeat (8) @(posedge ck8);
    repeat (8) begin
      @(posedge ck4);
      #50 randomise_inputs();
    end

    // release between clock edges, then look at every output bit for 64 words
    #333 rst_n = 1'b1;
    repeat (128) begin
      @(negedge ck4);
      foreach (outputs[k]) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
      @(posedge ck4);
      #50 randomise_inputs();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
