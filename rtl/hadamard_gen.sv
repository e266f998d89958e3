// ---------------------------------------------------------------------------
// hadamard_gen.sv    Hadamard row elements and chopper phase
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Cycle k is the clock period that starts at rising edge k, with phase 1 while
// CLK is high. Cycle 0 starts at the first rising edge that samples rst_n high,
// and h holds column 0 (4'b1111) from reset until the falling edge of cycle 0.
// From then on h is updated on every falling edge to the element of the next
// sample, so h during phase 1 of cycle k is column (k / OSR) mod 4. chop is
// k mod 2 in cycle k.
//
// osr_sel is sampled on the rising edge. When a sample differs from the last
// one, the falling edge of that cycle loads column 0 and the next cycle becomes
// cycle 0 of the new mode, for both h and chop. mode is the registered sample,
// which switches the channels' resonators off in OSR 15.

module hadamard_gen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       osr_sel,
    output logic [3:0] h,
    output logic       chop,
    output logic       mode
);

    // ---------------------------------------------------------------------
    // Rising edge: run flag, mode sample, chopper
    // ---------------------------------------------------------------------
    logic running;
    logic osr_q;
    logic restart;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            osr_q   <= 1'b0;
            restart <= 1'b0;
            chop    <= 1'b0;
        end else begin
            running <= 1'b1;
            osr_q   <= osr_sel;
            restart <= running & (osr_sel ^ osr_q);
            chop    <= (running & ~restart) ? ~chop : 1'b0;
        end
    end

    assign mode = osr_q;

    // ---------------------------------------------------------------------
    // Falling edge: element and column counters
    // ---------------------------------------------------------------------
    logic [3:0] count;
    logic [1:0] column;
    logic [3:0] last_count;
    logic       wrap;
    logic [1:0] column_next;

    assign last_count  = osr_q ? 4'd14 : 4'd4;
    assign wrap        = (count == last_count);
    assign column_next = wrap ? column + 2'd1 : column;

    function automatic logic [3:0] column_elements(input logic [1:0] col);
        for (int row = 0; row < 4; row++)
            column_elements[row] = ~^(2'(row) & col);
    endfunction

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= 4'd0;
            column <= 2'd0;
            h      <= 4'b1111;
        end else if (restart) begin
            count  <= 4'd0;
            column <= 2'd0;
            h      <= 4'b1111;
        end else if (running) begin
            count  <= wrap ? 4'd0 : count + 4'd1;
            column <= column_next;
            h      <= column_elements(column_next);
        end
    end

endmodule
