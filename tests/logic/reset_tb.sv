// ---------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of mekquadsigma_logic after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;
    logic               clk = 1'b0;
    logic               rst_n;
    logic               osr_sel;
    logic [3:0]         bits;
    logic signed [15:0] offset0 = 16'sd100;
    logic signed [15:0] offset1 = -16'sd100;
    logic signed [15:0] offset2 = 16'sd32767;
    logic signed [15:0] offset3 = -16'sd32768;
    logic [3:0]         h;
    logic               chop;
    logic               mode;
    logic signed [19:0] dout;
    logic               dvalid;
    int                 unknown = 0;
    int                 samples = 0;
    int                 strobes = 0;

    mekquadsigma_logic dut (.*);

    always #100 clk = ~clk;

    task automatic check(input string when);
        samples++;
        if ($isunknown({h, chop, mode, dout, dvalid})) begin
            unknown++;
            if (unknown <= 10)
                $display("unknown at %0t (%s): h %b chop %b mode %b dout %b dvalid %b",
                         $time, when, h, chop, mode, dout, dvalid);
        end
    endtask

    // Inputs start unknown and reset is asserted before the first clock edge,
    // so every register starts from X as on power-up.
    initial begin
        rst_n   = 1'bx;
        osr_sel = 1'bx;
        bits    = 4'bxxxx;
        #30 rst_n = 1'b0;
        #1 check("reset asserted, no clock edge yet");
        #400;
        osr_sel = 1'b1;
        bits    = 4'b0101;
        @(negedge clk) #20 rst_n = 1'b1;

        // both modes, with a change between them
        repeat (400) begin
            @(posedge clk) #10 bits = $urandom;
            #80 check("osr 15");
        end
        osr_sel = 1'b0;
        repeat (400) begin
            @(posedge clk) #10 bits = $urandom;
            #80 check("osr 5");
            #100 check("osr 5, low phase");
        end

        // reset again in the middle of a record
        @(negedge clk) #20 rst_n = 1'b0;
        #5 check("second reset");
        repeat (3) @(posedge clk) #50 check("held in reset");
        @(negedge clk) #20 rst_n = 1'b1;
        repeat (100) begin
            @(posedge clk) #10 bits = $urandom;
            #80 check("after second reset");
        end

        $display("samples = %0d", samples);
        $display("strobes = %0d", strobes);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    always @(posedge clk)
        if (dvalid === 1'b1)
            strobes++;
endmodule
