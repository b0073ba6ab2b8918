`timescale 1ns / 1ps

module negpump_ctrl #(
    parameter int unsigned SETTLE_CYCLES = 256
) (
    input  logic clk,
    input  logic rst_n,
    input  logic request,
    output logic en,
    output logic ready
);

    localparam int unsigned COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);

    logic [1:0]             sync;
    logic [COUNT_WIDTH-1:0] count;
    logic                   settled;
    logic                   clear_n;

    // A low request clears every register at once, so EN and READY fall
    // without waiting for a clock, and a low pulse of any width restarts the
    // count. The release needs no timing because only sync[0] can change on
    // the first edge after it, and sync[1] absorbs its metastability.
    assign clear_n = rst_n & request;

    // enable synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], request};
    end

    assign en = sync[1];

    // settling count
    assign settled = (count == COUNT_WIDTH'(SETTLE_CYCLES));

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)      count <= '0;
        else if (!en)      count <= '0;
        else if (!settled) count <= count + 1'b1;
    end

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) ready <= 1'b0;
        else          ready <= en & settled;
    end

endmodule
