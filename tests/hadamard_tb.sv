// ---------------------------------------------------------------------------
// hadamard_tb.sv    Hadamard generator trace for pytest
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module hadamard_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       osr_sel = 1'b0;
    logic [3:0] h;
    logic       chop;
    logic       mode;
    int         cycle = 0;

    hadamard_gen dut (.clk(clk), .rst_n(rst_n), .osr_sel(osr_sel), .h(h), .chop(chop), .mode(mode));

    always #100 clk = ~clk;

    // stimulus: reset pulse released in the low half, mode change in cycle 62
    initial begin
        #10 rst_n = 1'b0;
        #40;
        if ((^{h, chop}) === 1'bx) $display("unknown in reset %b %b", h, chop);
        #400 rst_n = 1'b1;
        wait (cycle == 63);
        @(negedge clk) #20 osr_sel = 1'b1;
    end

    // trace at both ends of phase 1
    initial begin
        @(posedge rst_n);
        forever begin
            @(posedge clk);
            #40  $display("%0d early %b %b", cycle, h, chop);
            #55  $display("%0d late %b %b", cycle, h, chop);
            cycle++;
            if (cycle == 200) $finish;
        end
    end
endmodule
