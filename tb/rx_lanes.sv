`timescale 1ps/1ps

// independent copies of rx_digital for the cocotb benches, each fed its own 48-bit word a ck8 cycle
module rx_lanes #(
    parameter int LANES = 1
) (
    input  logic                  ck4,
    input  logic                  rst_n,
    input  logic [48*LANES-1:0]   words,
    input  logic [5:0]            addr,
    input  logic [15:0]           wdata,
    input  logic                  we,
    input  logic [15:0]           rsel,
    output logic                  ck8,
    output logic [15:0]           rdata,
    output logic [180*LANES-1:0]  outs
);

    logic [23:0] demux [LANES];
    logic [15:0] lane_rdata [LANES];

    // ck8 from ck4, as rx_clkdiv gives it
    initial ck8 = 1'b0;
    always @(posedge ck4) ck8 <= ~ck8;

    // the demultiplexers change about 50 ps after ck4 rises and the logic takes them as it falls,
    // older half first
    always @(posedge ck4) begin
        #50;
        for (int lane = 0; lane < LANES; lane++)
            demux[lane] = ck8 ? words[48*lane +: 24] : words[48*lane+24 +: 24];
    end

    for (genvar lane = 0; lane < LANES; lane++) begin : copy
        logic [15:0] data;
        logic [1:0]  pk;
        logic        cal, locked;
        logic [5:0]  he2, he3, ho2, ho3, ge2, ge3, go2, go3;
        logic [7:0]  tspe, tsme, tee, tspo, tsmo, teo, txpe, txme, txpo, txmo;
        logic [31:0] pi_cells;

        rx_digital digital (
            .ck4, .ck8, .rst_n, .demux(demux[lane]),
            .addr, .wdata, .we, .rdata(lane_rdata[lane]),
            .data, .pk, .cal,
            .he2, .he3, .ho2, .ho3, .ge2, .ge3, .go2, .go3,
            .tspe, .tsme, .tee, .tspo, .tsmo, .teo, .txpe, .txme, .txpo, .txmo,
            .pi_cells, .locked
        );

        // field order is tb/lanes.py OUTPUT_FIELDS, lowest bit first
        assign outs[180*lane +: 180] = {locked, pi_cells,
                                        txmo, txpo, txme, txpe, teo, tsmo, tspo, tee, tsme, tspe,
                                        go3, go2, ge3, ge2, ho3, ho2, he3, he2,
                                        cal, pk, data};
    end

    assign rdata = lane_rdata[rsel];

endmodule
