// ----------------------------------------------------------------------------
// column_host_standin.sv -- column stand-in for the host's tests
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// revmac_ctrl with a stand-in comparator: the SAR register takes DEC from a
// level set by the selected rows and TRIM. A trial word converts to code 15
// below the window LOW to HIGH, 16 inside it and 17 above it; any other word
// converts to the popcount of the selected rows and W plus 8. Writes set W.
module column_host_standin #(
    parameter int          LOW         = 5,
    parameter int          HIGH        = 11,
    parameter logic [15:0] TRIAL_WORD  = 16'h0f0f,
    parameter logic [15:0] WEIGHTS     = 16'hffff
);
    logic clk = 1'b0, rst_n, pd, dec, sense = 1'b0;
    logic rst, smpn, smpp, cmpen, wen, wbit, pchb, sae, rdata, done, ready;
    logic [4:0] dac, code;
    logic [15:0] sel, wle;
    logic start, wdata, we, re, finished;
    logic [15:0] x, x_taken;
    logic [3:0] trim, waddr;
    logic [2:0] ibits;
    logic [12:0] sum;
    logic xnext;
    logic [15:0] weights = WEIGHTS, counted;
    int level;

    always #62.5 clk = ~clk;
    // set in the block, so that the reset sees an edge
    initial begin
        rst_n = 1'b0;
        pd    = 1'b1;
        #50 pd = 1'b0;
        #10 rst_n = 1'b1;
        #100000 $display("standin: time-out");
        $finish;
    end

    revmac_ctrl ctrl (.*);
    column_host host (.*);

    // The level in half steps is taken from the input lines when the P sample
    // closes, because the host changes X during a multi-bit operation's planes.
    always @(negedge smpp) begin
        x_taken = sel;
        if (x_taken == TRIAL_WORD)
            level = trim < LOW ? 2 * 7 : trim > HIGH ? 2 * 9 : 2 * 8;
        else begin
            counted = x_taken & weights;
            level = 2 * $countones(counted);
        end
    end

    always @* if (wen) for (int row = 0; row < 16; row++) if (wle[row]) weights[row] = wbit;
    // threshold of the trial code: half levels from -7.5 to 22.5
    assign dec = level > 2 * (int'(dac) - 8) - 1;

    always @(posedge finished) begin
        $display("standin: finished at %0t", $time);
        #10 $finish;
    end
endmodule
