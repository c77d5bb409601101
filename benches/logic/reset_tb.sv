// ----------------------------------------------------------------------------
// reset_tb.sv -- revmac_ctrl outputs known through reset and power-down
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'b0;
    logic [15:0] x = 16'h5A3C;
    logic [3:0]  waddr = 4'd0;
    logic        wdata = 1'b0, we = 1'b0, re = 1'b0, dec = 1'b0, sense = 1'b0;
    logic [2:0]  ibits = 3'd0;

    logic        rst, smpn, smpp, cmpen, wen, wbit, pchb, sae, rdata, done, ready;
    logic [4:0]  dac, code;
    logic [15:0] sel, wle;
    logic [12:0] sum;
    logic        xnext;

    revmac_ctrl dut (.*);

    always #62.5 clk = ~clk;

    // ------------------------------------------------------------ checks
    int checks = 0;
    int unknown = 0;

    task automatic check(input string when);
        logic [94:0] outputs;
        outputs = {rst, smpn, smpp, cmpen, dac, sel, wle, wen, wbit, pchb, sae, rdata, code,
                   done, ready, sum, xnext};
        checks++;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown++;
                $display("unknown output bit %0d %s at %0t", bit_index, when, $time);
            end
    endtask

    // The comparator decision toggles so that the SAR register sees both values.
    always @(negedge clk) dec <= ~dec;

    initial begin
        // power-up: inputs undefined, then reset asserted with the clock running
        #40  rst_n = 1'b0;
        @(posedge clk); #1 check("in reset");
        repeat (3) @(posedge clk);
        #1 check("held in reset");

        // release, ready, one operation
        @(negedge clk) rst_n = 1'b1;
        repeat (12) begin @(posedge clk); #1 check("after release"); end
        if (!ready) $display("READY did not rise");
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (10) begin @(posedge clk); #1 check("in an operation"); end

        // six planes, IBITS changed once the operation is under way
        @(negedge clk) begin
            start = 1'b1;
            ibits = 3'd5;
        end
        @(negedge clk) begin
            start = 1'b0;
            ibits = 3'd2;
        end
        repeat (52) begin @(posedge clk); #1 check("in a multi-bit operation"); end

        // power-down in cycle 3 of the fourth of eight planes: the column's
        // synchroniser clears rst_n at once and releases it after a falling edge
        @(negedge clk) begin
            start = 1'b1;
            ibits = 3'd7;
        end
        repeat (8 * 3 + 4) @(posedge clk);
        #20 rst_n = 1'b0;
        #1 check("at power-down");
        #1000 check("in power-down");

        // START, held through the wake-up, begins operations of three planes
        ibits = 3'd2;
        @(negedge clk) rst_n = 1'b1;
        repeat (12) begin @(posedge clk); #1 check("after wake"); end
        repeat (30) begin @(posedge clk); #1 check("in a multi-bit operation after wake"); end
        @(negedge clk) start = 1'b0;
        repeat (30) begin @(posedge clk); #1 check("after the operations"); end

        // reset asserted asynchronously between edges
        #30 rst_n = 1'b0;
        #1 check("at reset");
        @(posedge clk); #1 check("after reset edge");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
