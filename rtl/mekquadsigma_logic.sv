// ---------------------------------------------------------------------------
// mekquadsigma_logic.sv    Hadamard generator and reconstruction on one clock
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module mekquadsigma_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               osr_sel,
    input  logic [3:0]         bits,
    input  logic [15:0]        offset0,
    input  logic [15:0]        offset1,
    input  logic [15:0]        offset2,
    input  logic [15:0]        offset3,
    output logic [3:0]         h,
    output logic               chop,
    output logic               mode,
    output logic [19:0]        dout,
    output logic               dvalid
);

    hadamard_gen generator (
        .clk     (clk),
        .rst_n   (rst_n),
        .osr_sel (osr_sel),
        .h       (h),
        .chop    (chop),
        .mode    (mode)
    );

    reconstruct reconstruction (
        .clk     (clk),
        .rst_n   (rst_n),
        .osr_sel (osr_sel),
        .bits    (bits),
        .offset0 (offset0),
        .offset1 (offset1),
        .offset2 (offset2),
        .offset3 (offset3),
        .dout    (dout),
        .dvalid  (dvalid)
    );

endmodule
